.subckt addit_input VDD VSS INP INN D1P D1N IBIN ENB

* termination and tap
* each 50 ohm leg is split 22.5 + 27.5 ohm to vss, so the bases see 0.55 of the swing and the common mode is divided by the same ratio
xrtermp1 INP TAPP VSS rppd w=10u l=0.596u b=0
xrtermp2 TAPP VSS VSS rppd w=10u l=0.788u b=0
xrtermn1 INN TAPN VSS rppd w=10u l=0.596u b=0
xrtermn2 TAPN VSS VSS rppd w=10u l=0.788u b=0

* coupling and base bias
xccp TAPP BASEP cap_cmim w=14u l=14u
xccn TAPN BASEN cap_cmim w=14u l=14u
* about 1 kohm, so the pair's bases see a low DC impedance where their collectors swing to 1.6 V
xrbiasp IBIN BASEP VSS rppd w=0.5u l=2u b=0
xrbiasn IBIN BASEN VSS rppd w=0.5u l=2u b=0

* pair
* nx = 4 at 2.2 mA each (fT about 250 GHz at 27 C, sizing/npn13g2_gm_ic_ft.csv) keeps vbe 15 mV below nx = 2, which the sink headroom needs
xq1 D1P BASEP TAIL VSS npn13G2 Nx=4
xq2 D1N BASEN TAIL VSS npn13G2 Nx=4

* tail sink
* twelve nx = 4 sinks at 0.4 mA run at the reference's current per emitter, so the 1:24 ratio holds over temperature
* 4.8 mA rather than 2 mA, because the core and detector load d1 to about 180 ohm differential and the
* core's third harmonic falls steeply below A = 0.6 V
xqsink1 TAIL MIRROR SINKE1 VSS npn13G2 Nx=4
xqsink2 TAIL MIRROR SINKE2 VSS npn13G2 Nx=4
xqsink3 TAIL MIRROR SINKE3 VSS npn13G2 Nx=4
xqsink4 TAIL MIRROR SINKE4 VSS npn13G2 Nx=4
xqsink5 TAIL MIRROR SINKE5 VSS npn13G2 Nx=4
xqsink6 TAIL MIRROR SINKE6 VSS npn13G2 Nx=4
xqsink7 TAIL MIRROR SINKE7 VSS npn13G2 Nx=4
xqsink8 TAIL MIRROR SINKE8 VSS npn13G2 Nx=4
xqsink9 TAIL MIRROR SINKE9 VSS npn13G2 Nx=4
xqsink10 TAIL MIRROR SINKE10 VSS npn13G2 Nx=4
xqsink11 TAIL MIRROR SINKE11 VSS npn13G2 Nx=4
xqsink12 TAIL MIRROR SINKE12 VSS npn13G2 Nx=4
xresink1 SINKE1 VSS VSS rppd w=4u l=0.5u b=0
xresink2 SINKE2 VSS VSS rppd w=4u l=0.5u b=0
xresink3 SINKE3 VSS VSS rppd w=4u l=0.5u b=0
xresink4 SINKE4 VSS VSS rppd w=4u l=0.5u b=0
xresink5 SINKE5 VSS VSS rppd w=4u l=0.5u b=0
xresink6 SINKE6 VSS VSS rppd w=4u l=0.5u b=0
xresink7 SINKE7 VSS VSS rppd w=4u l=0.5u b=0
xresink8 SINKE8 VSS VSS rppd w=4u l=0.5u b=0
xresink9 SINKE9 VSS VSS rppd w=4u l=0.5u b=0
xresink10 SINKE10 VSS VSS rppd w=4u l=0.5u b=0
xresink11 SINKE11 VSS VSS rppd w=4u l=0.5u b=0
xresink12 SINKE12 VSS VSS rppd w=4u l=0.5u b=0

* reference
* the drop across the shift resistor sets the sink vce (0.28 V at the bottom of the 2f0 swing), and the pair vbc
* rises with it one for one
* 200 uA in an Nx=2 reference charges the bias network twice as fast at wake-up as 100 uA in Nx=1, at the same density
xrshift IBIN MIRROR VSS rppd w=1u l=7.4u b=0
xqref MIRROR MIRROR REFE VSS npn13G2 Nx=2
xreref REFE VSS VSS rppd w=2u l=0.58u b=0
xcmirror MIRROR VSS cap_cmim w=8u l=8u

* power-down
xmclamp MIRROR ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xcwtail TAIL VSS cparasitic c=5f
xcwd1p D1P VSS cparasitic c=5f
xcwd1n D1N VSS cparasitic c=5f

.ends addit_input
