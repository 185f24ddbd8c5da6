.subckt addit_output VDD VSS C3P C3N OUTP OUTN IBO ENB

* coupling from the interstage tank
* 75 fF passes most of the c3 swing to the bases and keeps the bias line quick to charge at wake-up
xccp C3P BP cap_cmim w=7.1u l=7.1u
xccn C3N BN cap_cmim w=7.1u l=7.1u
* trims the driven c3 tank onto 37.5 GHz with lmid of 240 pH
xcmid C3P C3N cap_cmim w=2.0u l=2.0u

* base bias
* 2.2 kohm, well above the base impedance at 3f0, drops about 20 mV of base current
xrbp BP IBO VSS rppd w=0.5u l=4u b=0
xrbn BN IBO VSS rppd w=0.5u l=4u b=0

* output pair
* 2 x nx=2 a side, 1.25 mA per nx quiet and 2.5 mA per nx switched, the fT peak of sizing/npn13g2_gm_ic_ft.csv
xq1a OUTP BP TAIL VSS npn13G2 Nx=2
xq1b OUTP BP TAIL VSS npn13G2 Nx=2
xq2a OUTN BN TAIL VSS npn13G2 Nx=2
xq2b OUTN BN TAIL VSS npn13G2 Nx=2
* about 22 ohm at 0.25 V, 12 mA with drive, wide for the current
xrtail TAIL VSS VSS rppd w=30u l=2.4u b=0

* output tuning
* 87 fF a side to VSS rather than across, so the common mode is also tuned and the 6f0 tail ripple is shunted
xcoutp OUTP VSS cap_cmim w=7.6u l=7.6u
xcoutn OUTN VSS cap_cmim w=7.6u l=7.6u

* replica bias
* nx=1 at 80 uA, the pair's base current taken from ibo
xqrep IBO IBO REP VSS npn13G2 Nx=1
* 4.3 kohm sets the tail near 120 times the replica current, the replica's lower current density included
xrrep REP VSS VSS rppd w=0.5u l=8u b=0

* power-down
* ibo is fed by a current, so it may be clamped
xmoff IBO ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xwbp BP VSS cparasitic c=3f
xwbn BN VSS cparasitic c=3f
xwtail TAIL VSS cparasitic c=5f
xwoutp OUTP VSS cparasitic c=5f
xwoutn OUTN VSS cparasitic c=5f
.ends addit_output
