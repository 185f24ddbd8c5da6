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
linearize
let outp = v(outp)
let outn = v(outn)

* the kick must reach the output, or the quiet window proves nothing
let kick = abs(outp - outn)
meas tran kick_peak max kick from=4n to=6n
let kick_uv = kick_peak * 1e6
echo "kick_uv = $&kick_uv"

wrdata quiet.txt outp outn
.endc
.end
