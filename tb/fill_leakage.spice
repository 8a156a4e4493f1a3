* fill: VDD-to-VSS leakage
Vdd vdd 0 {vdd}
Xfill vdd 0 fill

* WELL JUNCTION
* Magic extracts no NWell-to-substrate junction, so the fill's drawn NWell (1.26 um by 3.38 um) is added as the
* kit's ddnwpsub diode. That is the substrate junction of the kit's isolbox device; the kit models no plain NWell
* diode, so it is the nearest model.
Xwell vdd 0 ddnwpsub w=1.26u l=3.38u

* ngspice puts gmin across each of the diode's four junctions, about 1.2 pA each at 1.2 V, so it is lowered here
.options gmin=1e-18

.control
op
let fill_leakage = -i(vdd)
print fill_leakage
.endc
.end
