ADDIT bias start-up testbench
.include spice/addit.spice
.include benches/fixture.inc

* the macro's bias lines and tails starting from EN with the reference live and no drive
vdd vdd 0 {vdd}
xbalun inp inn addit_balun pin_dbm=-100 fin_ghz=12.5
xreference iref addit_reference
xenable en addit_enable trise=1n level={vdd}
xdut vdd 0 inp inn outp outn en iref addit
xload outp outn addit_load

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(en) i(vdd)

* no tone, so a 10 ps step resolves the edges of the bias lines
tran 10p 20n 0 10p
linearize
let en = v(en)
let supply = -i(vdd)
wrdata bias.txt en supply
.endc
.end
