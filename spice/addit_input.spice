.subckt addit_input VDD VSS INP INN D1P D1N IBIN ENB

* termination and tap
* each 50 ohm leg is split 12.5 + 37.5 ohm to vss, so the bases see 0.75 of the swing and the common mode is divided by the same ratio
* the quad's crossings soften with slow transistors hot, so the pair is driven this hard to keep the drive at d1 up there
* the upper leg is widened rather than shortened, because the kit's rppd is at least 0.5 um long
xrtermp1 INP TAPP VSS rppd w=16u l=0.5u b=0
xrtermp2 TAPP VSS VSS rppd w=10u l=1.17u b=0
xrtermn1 INN TAPN VSS rppd w=16u l=0.5u b=0
xrtermn2 TAPN VSS VSS rppd w=10u l=1.17u b=0

* coupling and base bias
* the bottom plate sits on the tap, so its substrate capacitance loads 12.5 ohm rather than the base
xccp BASEP TAPP cap_cmim w=14u l=14u
xccn BASEN TAPN cap_cmim w=14u l=14u
* the divider holds the bases at 0.9 of VDD, so the tail sits near 0.35 V at slow and rises to 0.6 V
* at fast, where A is largest. Each base sees about 1 kohm at DC.
xrtop VDD BIAS VSS rppd w=2u l=4.0u b=0
xrbot BIAS BOTTOM VSS rppd w=1u l=18u b=0
xmbot BOTTOM ENL VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2 as=6p ad=6p ps=41u pd=41u
xcbias BIAS VSS cap_cmim w=10u l=10u
xrbiasp BIAS BASEP VSS rppd w=1u l=1.65u b=0
xrbiasn BIAS BASEN VSS rppd w=1u l=1.65u b=0

* pair
* nx = 4 at 3 mA each (fT about 290 GHz at 27 C, sizing/npn13g2_gm_ic_ft.csv)
xq1 D1P BASEP TAIL VSS npn13G2 Nx=4
xq2 D1N BASEN TAIL VSS npn13G2 Nx=4

* tail sink
* six nx = 10 sinks at 1.17 mA run at the reference's current per emitter, so the 1:30 ratio holds over temperature
xqsink1 TAIL IBIN SINKE1 VSS npn13G2 Nx=10
xqsink2 TAIL IBIN SINKE2 VSS npn13G2 Nx=10
xqsink3 TAIL IBIN SINKE3 VSS npn13G2 Nx=10
xqsink4 TAIL IBIN SINKE4 VSS npn13G2 Nx=10
xqsink5 TAIL IBIN SINKE5 VSS npn13G2 Nx=10
xqsink6 TAIL IBIN SINKE6 VSS npn13G2 Nx=10
xresink1 SINKE1 VSS VSS rppd w=10u l=0.5u b=0
xresink2 SINKE2 VSS VSS rppd w=10u l=0.5u b=0
xresink3 SINKE3 VSS VSS rppd w=10u l=0.5u b=0
xresink4 SINKE4 VSS VSS rppd w=10u l=0.5u b=0
xresink5 SINKE5 VSS VSS rppd w=10u l=0.5u b=0
xresink6 SINKE6 VSS VSS rppd w=10u l=0.5u b=0

* reference
* ibin sits one vbe above vss, which leaves the detector's pmos 0.5 V of headroom at slow
* the reference's own base current through 10.4 kohm lifts ibin by as much as the sinks' base current
* takes from it, so the tail holds within 0.2% when beta halves
xqref IBIN MIRROR REFE VSS npn13G2 Nx=2
xrbeta IBIN MIRROR VSS rppd w=0.5u l=20u b=0
xreref REFE VSS VSS rppd w=2u l=0.58u b=0
xcmirror IBIN VSS cap_cmim w=8u l=8u

* power-down
xmclamp IBIN ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* enable for the divider switch
xminvp ENL ENB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvn ENL ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends addit_input
