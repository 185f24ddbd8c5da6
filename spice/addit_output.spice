.subckt addit_output VDD VSS C3P C3N OUTP OUTN BP BN IBO ENB

* coupling from the interstage tank
* 123 fF passes about three quarters of the c3 swing to the bases, and lmid is retuned for the larger load
xccp C3P BP cap_cmim w=9u l=9u
xccn C3N BN cap_cmim w=9u l=9u
xcmid C3P C3N cap_cmim w=2.0u l=2.0u

* output pair
* 2 x nx=2 a side, about 1.1 mA per nx quiet, near the fT peak of sizing/npn13g2_gm_ic_ft.csv
xq1a OUTP BP TAIL VSS npn13G2 Nx=2
xq1b OUTP BP TAIL VSS npn13G2 Nx=2
xq2a OUTN BN TAIL VSS npn13G2 Nx=2
xq2b OUTN BN TAIL VSS npn13G2 Nx=2

* tail resistor
* 32 ohm at tt, so the tail sits near 0.3 V at every corner and the pair's VCE stays under 1.5 V at fast
xrt TAIL VSS VSS rppd w=20u l=2.2u b=0

* replica bias
* ref sits a vbe and 0.4 V over the replica's own emitter resistor, so the tail is the resistor
* ratio times the replica's 0.5 mA and tracks vbe over temperature. nx=4 runs at a quarter of the
* pair's density, which keeps ref low enough for the pmos at slow.
* the replica's base current through 21 kohm lifts ref by about half of what the pair's base
* current takes from it, so half beta costs the tail 2% rather than 4%
xqr REF RBASE REPE VSS npn13G2 Nx=4
xrk REF RBASE VSS rhigh w=0.5u l=7.7u b=0
xrr REPE VSS VSS rppd w=1u l=3u b=0
xcref REF VSS cap_cmim w=10u l=10u
xrbp BP REF VSS rppd w=1u l=1.65u b=0
xrbn BN REF VSS rppd w=1u l=1.65u b=0

* 0.5 mA reference from ibo
* ref leaves the 1:5.5 pmos mirror only 0.19 V at slow, where it gives 0.45 mA
xqa IBO IBO VSS VSS npn13G2 Nx=1
xqb PGATE IBO VSS VSS npn13G2 Nx=1
xpd PGATE PGATE VDD VDD sg13_hv_pmos w=24u l=0.5u ng=2 as=7.2p ad=7.2p ps=48.6u pd=48.6u
xpm REF PGATE VDD VDD sg13_hv_pmos w=132u l=0.5u ng=11 as=39.6p ad=39.6p ps=264.6u pd=264.6u

* output tuning
* 87 fF a side to VSS rather than across, so the common mode is also tuned and the 6f0 tail ripple is shunted
xcoutp OUTP VSS cap_cmim w=7.6u l=7.6u
xcoutn OUTN VSS cap_cmim w=7.6u l=7.6u

* power-down
* ibo is fed by a current, so it may be clamped. The pmos gates are pulled to VDD as well, because
* the mirror's leakage into ref would come back twentyfold in the tail at fast.
xmoff IBO ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpoff PGATE ENL VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvp ENL ENB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvn ENL ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends addit_output
