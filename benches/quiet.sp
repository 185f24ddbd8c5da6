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
tran 0.5p 20n 3.5n 0.25p

* the kick must reach the output, or the quiet window proves nothing
let kick = abs(v(outp) - v(outn))
meas tran kick_peak max kick from=4n to=6n
let kick_mv = kick_peak * 1e3
echo "kick_mv = $&kick_mv"

linearize
let outp = v(outp)
let outn = v(outn)
wrdata quiet.txt outp outn
.endc
.end
