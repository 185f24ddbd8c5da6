.subckt addit_core VDD VSS D1P D1N VB1 VB2 C3P C3N TAIL TAILB IBC ENB

* full-drive coupling to q1 and q2
* 300 fF, because these capacitors set the pole that VB2 charges after a step of the drive
* (2.5 kohm from VB2 with the detector's own source); with 400 fF Vos took 6 ns to settle at slow
xcc1 D1P b1 cap_cmim w=14.1e-6 l=14.1e-6
xcc2 D1N b2 cap_cmim w=14.1e-6 l=14.1e-6
* 2.5 kohm, because the bias resistors sit across d1 at f0 through the coupling capacitors
xrb1 VB2 b1 VSS rppd w=0.5e-6 l=4.54e-6
xrb2 VB2 b2 VSS rppd w=0.5e-6 l=4.54e-6

* divider of ratio 0.2 to q3 and q4
* the lower leg spans b3 to b4 rather than going to VSS, so common mode at d1 reaches all four
* bases alike and cannot shift Vos at 2f0
* 60 fF over 2 x 120 fF plus the base of q3 gives 0.195 at 12.5 GHz
xca3 D1P b3 cap_cmim w=6.3e-6 l=6.3e-6
xca4 D1N b4 cap_cmim w=6.3e-6 l=6.3e-6
xcb34 b3 b4 cap_cmim w=8.9e-6 l=8.9e-6
xrb3 VB1 b3 VSS rppd w=0.5e-6 l=4.54e-6
xrb4 VB1 b4 VSS rppd w=0.5e-6 l=4.54e-6

* tripler quad, each device two Nx=2 units
* 6.3 mA peaks in one device, 1.6 mA per Nx, where fT is 320 GHz in the table
xq1a C3N b1 TAIL VSS npn13G2 Nx=2
xq1b C3N b1 TAIL VSS npn13G2 Nx=2
xq2a C3P b2 TAIL VSS npn13G2 Nx=2
xq2b C3P b2 TAIL VSS npn13G2 Nx=2
xq3a C3P b3 TAIL VSS npn13G2 Nx=2
xq3b C3P b3 TAIL VSS npn13G2 Nx=2
xq4a C3N b4 TAIL VSS npn13G2 Nx=2
xq4b C3N b4 TAIL VSS npn13G2 Nx=2

* neutralization
* the quad's base-collector capacitance feeds (1 - 0.2) of the drive to the outputs in quadrature,
* an f0 residue that no Vos can null. A base-collector junction of the same device type from each
* full-drive base to the opposite output cancels it and tracks Cbc over the corners; the emitter
* is tied to the base. With 300 fF of coupling and 0.93 V at d1, Nx=3 leaves the f0 floor at the
* core's null 43 dB down at tt, against 36 dB with Nx=4 and 54 dB with Nx=2. Some excess junction
* takes part of the quad's 5f0 off C3, and 5f0 limits the macro's HRR, so Nx=2 would give up
* 1.5 dB of HRR for floor that is not needed.
xqn1 C3P b1 b1 VSS npn13G2 Nx=3
xqn2 C3N b2 b2 VSS npn13G2 Nx=3

* tail sink, 36 Nx at the density of the Nx=1 diode, 180 uA from the bias line to 6.3 mA
xqd IBC IBC VSS VSS npn13G2 Nx=1
xqs1 TAILB IBC VSS VSS npn13G2 Nx=4
xqs2 TAILB IBC VSS VSS npn13G2 Nx=4
xqs3 TAILB IBC VSS VSS npn13G2 Nx=4
xqs4 TAILB IBC VSS VSS npn13G2 Nx=4
xqs5 TAILB IBC VSS VSS npn13G2 Nx=4
xqs6 TAILB IBC VSS VSS npn13G2 Nx=4
xqs7 TAILB IBC VSS VSS npn13G2 Nx=4
xqs8 TAILB IBC VSS VSS npn13G2 Nx=4
xqs9 TAILB IBC VSS VSS npn13G2 Nx=4
xcb TAILB VSS cap_cmim w=36.5e-6 l=36.5e-6

* power-down
* the sink base is fed by a current alone, so it can be clamped to VSS
xmpd IBC ENB VSS VSS sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
.ends addit_core
