ADDIT quiet bench
.include spice/addit.spice
.include benches/fixture.inc

vdd vdd 0 {vdd}
xbalun inp inn addit_balun_kick tkick=4n
xreference iref addit_reference
xenable en addit_enable trise=1n level={vdd}
xdut vdd 0 inp inn outp outn en iref addit
xload outp outn addit_load

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 0.5p 20n 15n 0.25p
linearize
let outp = v(outp)
let outn = v(outn)
wrdata quiet.txt outp outn
.endc
.end
