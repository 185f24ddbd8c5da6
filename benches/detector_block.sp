ADDIT detector block testbench
.include spice/addit.spice
* the other three blocks as drawn, extracted by make layout, so that the block is driven and loaded as in the macro
.include build/extracted/addit_input.spice
.include build/extracted/addit_core.spice
.include build/extracted/addit_output.spice
.include benches/fixture.inc

.param pin_dbm=-5 pin_step_dbm=5 fin_ghz=12.5
.csparam fin_ghz={fin_ghz}

* the detector in the macro, driven from the input stage and loaded by the core's bases,
* with the input power stepped at a zero crossing of the drive
vdd vdd 0 {vdd}
xbalun inp inn addit_balun_step pin_dbm={pin_dbm} pin_step_dbm={pin_step_dbm} fin_ghz={fin_ghz} tstep=6n
xreference iref addit_reference
ven en_source 0 {vdd}
ren en_source en 200
xdut vdd 0 inp inn outp outn en iref addit
xload outp outn addit_load

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(xdut.d1p) v(xdut.d1n) v(xdut.vb1) v(xdut.vb2) v(xdut.c3p) v(xdut.c3n)
let fundamental = fin_ghz * 1e9
let record_step = 1 / (fundamental * 160)
tran $&record_step 24n 0 0.5p
linearize
let d1p = v(xdut.d1p)
let d1n = v(xdut.d1n)
let vb1 = v(xdut.vb1)
let vb2 = v(xdut.vb2)
let c3p = v(xdut.c3p)
let c3n = v(xdut.c3n)
let f0 = d1p * 0 + fundamental
wrdata detector.txt d1p d1n vb1 vb2 c3p c3n f0
.endc
.end
