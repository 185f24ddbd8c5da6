.subckt addit_output VDD VSS C3P C3N OUTP OUTN BP BN IBO ENB

* coupling from the interstage tank
* 123 fF passes about three quarters of the c3 swing to the bases, and lmid is retuned for the larger load
xccp C3P BP cap_cmim w=9u l=9u
xccn C3N BN cap_cmim w=9u l=9u
xcmid C3P C3N cap_cmim w=2.0u l=2.0u

* base bias
* the divider holds the bases at 0.86 of VDD, so the tail sits near 0.28 V at slow and the pair's
* VCE at fast stays well under 1.6 V. Each base sees about 1.15 kohm at DC.
xrtop VDD BIAS VSS rppd w=2u l=5.6u b=0
xrbot BIAS BOTTOM VSS rppd w=1u l=18u b=0
xmbot BOTTOM ENL VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2 as=6p ad=6p ps=41u pd=41u
xcbias BIAS VSS cap_cmim w=10u l=10u
xrbp BP BIAS VSS rppd w=1u l=1.65u b=0
xrbn BN BIAS VSS rppd w=1u l=1.65u b=0

* output pair
* 2 x nx=2 a side, 1.4 mA per nx quiet and 2.8 mA per nx switched, near the fT peak of sizing/npn13g2_gm_ic_ft.csv
xq1a OUTP BP TAIL VSS npn13G2 Nx=2
xq1b OUTP BP TAIL VSS npn13G2 Nx=2
xq2a OUTN BN TAIL VSS npn13G2 Nx=2
xq2b OUTN BN TAIL VSS npn13G2 Nx=2

* tail sinks, 11 mA
* four nx=10 sinks at the density of the nx=2 reference, so the 1:20 ratio holds over temperature
xqs1 TAIL SINKB VSS VSS npn13G2 Nx=10
xqs2 TAIL SINKB VSS VSS npn13G2 Nx=10
xqs3 TAIL SINKB VSS VSS npn13G2 Nx=10
xqs4 TAIL SINKB VSS VSS npn13G2 Nx=10
* the reference's own base current through 1.7 kohm lifts sinkb by as much as the sinks' base current
* takes from it, so the tail holds within 0.2% when beta halves
xqsr SINKB SINKR VSS VSS npn13G2 Nx=2
xrsr SINKB SINKR VSS rppd w=0.5u l=3u b=0
xcsink SINKB VSS cap_cmim w=6u l=6u

* 0.55 mA reference from ibo
* ibo alone would lose a sixth of itself to the sinks' base current, so a pmos mirror of 1:5.5 turns it up
xqa IBO IBO VSS VSS npn13G2 Nx=1
xqb PGATE IBO VSS VSS npn13G2 Nx=1
xpd PGATE PGATE VDD VDD sg13_hv_pmos w=24u l=0.5u ng=2 as=7.2p ad=7.2p ps=48.6u pd=48.6u
xpm SINKB PGATE VDD VDD sg13_hv_pmos w=132u l=0.5u ng=11 as=39.6p ad=39.6p ps=264.6u pd=264.6u

* output tuning
* 87 fF a side to VSS rather than across, so the common mode is also tuned and the 6f0 tail ripple is shunted
xcoutp OUTP VSS cap_cmim w=7.6u l=7.6u
xcoutn OUTN VSS cap_cmim w=7.6u l=7.6u

* power-down
* ibo is fed by a current, so it may be clamped
xmoff IBO ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* enable for the divider switch
xminvp ENL ENB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvn ENL ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
xwbp BP VSS cparasitic c=3f
xwbn BN VSS cparasitic c=3f
xwtail TAIL VSS cparasitic c=5f
xwoutp OUTP VSS cparasitic c=5f
xwoutn OUTN VSS cparasitic c=5f
.ends addit_output
