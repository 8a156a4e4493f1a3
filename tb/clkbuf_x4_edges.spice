* clkbuf_x4: rise and fall delay at its fanout-of-one load
Vdd vdd 0 {vdd}
Va a 0 pwl(0 0 200p 0 266.7p {vdd} 1200p {vdd} 1266.7p 0)
Xdut x a vdd 0 clkbuf_x4
Cload x 0 18f

* 40 ps input slew (20 to 80 %) and 4 x 4.5 fF, the x4 fanout-of-one load of the characteriser's grid
.control
tran 0.5p 2200p
let half = v(vdd)[0] * 0.5
let low = v(vdd)[0] * 0.2
let high = v(vdd)[0] * 0.8
meas tran delay_rise trig v(a) val=$&half rise=1 targ v(x) val=$&half rise=1
meas tran delay_fall trig v(a) val=$&half fall=1 targ v(x) val=$&half fall=1
meas tran slew_rise trig v(x) val=$&low rise=1 targ v(x) val=$&high rise=1
meas tran slew_fall trig v(x) val=$&high fall=1 targ v(x) val=$&low fall=1
let delay_difference = delay_rise - delay_fall
print delay_difference
.endc
.end
