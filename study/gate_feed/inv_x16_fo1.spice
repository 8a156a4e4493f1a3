* inv_x16: rise and fall delay at its fanout-of-one load
Vdd vdd 0 {vdd}
Va a 0 pwl(0 0 200p 0 266.7p {vdd} 1200p {vdd} 1266.7p 0)
Xdut y a vdd 0 inv_x16
Cload y 0 72.0f

* 40 ps input slew (20 to 80 %) and 16 x 4.5 fF
.control
tran 0.5p 2200p
let half = v(vdd)[0] * 0.5
meas tran delay_rise trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
meas tran delay_fall trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
.endc
.end
