* lumped inductor, Q of 5 at its own design frequency fq
.subckt addit_inductor a b l=1n fq=12.5e9
lind a mid {l}
rloss mid b {2*3.14159265*fq*l/5}
.ends addit_inductor

* centre-tapped pair of coupled inductors, Q of 5 at fq in the differential mode
* each half is l, so the differential inductance is 2 l (1 + k) and each side's common-mode one l (1 - k)
.subckt addit_inductor_tapped a b tap l=0.3n k=0.7 fq=12.5e9
la a mida {l}
ra mida tap {2*3.14159265*fq*l*(1+k)/5}
lb tap midb {l}
rb midb b {2*3.14159265*fq*l*(1+k)/5}
kab la lb {k}
.ends addit_inductor_tapped

.subckt addit VDD VSS INP INN OUTP OUTN EN IREF

* blocks
xinput VDD VSS INP INN D1P D1N IBIN ENB addit_input
xcore VDD VSS D1P D1N VB1 VB2 C3P C3N TAIL TAILB IBC ENB addit_core
xdetector VDD VSS D1P D1N IREF EN ENB VB1 VB2 IBIN IBC IBO addit_detector
xoutput VDD VSS C3P C3N OUTP OUTN BP BN IBO ENB addit_output
xnetwork VDD VSS D1P D1N VB1 VB2 C3P C3N TAIL TAILB OUTP OUTN BP BN IBIN IBC IBO ENB addit_network
.ends addit

* inductors, traps and wire loads between the blocks, kept apart so that block testbenches can reuse them
.subckt addit_network VDD VSS D1P D1N VB1 VB2 C3P C3N TAIL TAILB OUTP OUTN BP BN IBIN IBC IBO ENB

* f0 tank at d1
* the coupled, centre-tapped inductor keeps 0.91 nH across d1 but only 25 pH to the tap in common
* mode, which moves the common-mode resonance from near 2f0 to about 70 GHz; 4 ohm at the tap damps it
xlin D1P D1N LINTAP addit_inductor_tapped l=0.254n k=0.8 fq=12.5e9
xrlintap VDD LINTAP VSS rppd w=50u l=0.5u b=0

* series traps across d1
* the 3f0 trap turns inductive above 3f0 and would resonate with d1 near 5f0, so a 5f0 trap follows it
xltrap D1P trap3 addit_inductor l=0.322n fq=37.5e9
xctrap trap3 D1N cap_cmim w=6.06e-6 l=6.06e-6
xltrap5 D1P trap5 addit_inductor l=0.435n fq=62.5e9
xctrap5 trap5 D1N cap_cmim w=3.1e-6 l=3.1e-6

* 2f0 tail inductor
xltail TAIL TAILB addit_inductor l=0.6n fq=25e9

* series 5f0 trap across the output, counted in the 3f0 tuning
* below resonance it looks like 25 fF across the output at 3f0, so the output capacitors are smaller
xltrapout OUTP trapout addit_inductor l=0.4n fq=62.5e9
xctrapout trapout OUTN cap_cmim w=3.2u l=3.2u

* series 2f0 trap across the output bases
* the quad's area mismatch leaves differential 2f0 at c3; across the bases the trap adds capacitance
* below 25 GHz and cancels part of it at 3f0, so it lowers f0 there too, where a trap at c3 raises it
xltrapb BP trapb addit_inductor l=2n fq=25e9
xctrapb trapb BN cap_cmim w=3.63u l=3.63u

* 3f0 tanks, centred so that slow at 13.3 GHz and fast at 11.7 GHz, the two weakest band points,
* read the same output power
* lout is 5% below its value before the output block was drawn, whose tracks add about 20 fF a side
* lmid sits 3% lower again, because slow and hot at 13.3 GHz is now the weakest point and fast at
* 11.7 GHz has the margin
xlmidp VDD C3P addit_inductor l=0.195n fq=37.5e9
xlmidn VDD C3N addit_inductor l=0.195n fq=37.5e9
xloutp VDD OUTP addit_inductor l=0.100n fq=37.5e9
xloutn VDD OUTN addit_inductor l=0.100n fq=37.5e9

* wire loads between blocks
xwd1p D1P VSS cparasitic c=10f
xwd1n D1N VSS cparasitic c=10f
xwc3p C3P VSS cparasitic c=6f
xwc3n C3N VSS cparasitic c=6f
xwoutp OUTP VSS cparasitic c=6f
xwoutn OUTN VSS cparasitic c=6f
xwvb1 VB1 VSS cparasitic c=5f
xwvb2 VB2 VSS cparasitic c=5f
xwibin IBIN VSS cparasitic c=5f
xwibc IBC VSS cparasitic c=5f
xwibo IBO VSS cparasitic c=5f
xwenb ENB VSS cparasitic c=15f
.ends addit_network
