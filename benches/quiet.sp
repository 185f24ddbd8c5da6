ADDIT quiet bench
.include spice/addit.spice
.include benches/fixture.inc

.param kick_v=0.5
.csparam supply={vdd}

* the rail steps up by 5 mV with a 20 ps edge at 3 ns, through 0.5 ohm
vdd vdd_source 0 dc {vdd} pwl(0 {vdd} 3n {vdd} 3.02n {vdd+5m})
rsupply vdd_source vdd 0.5
xbalun inp inn addit_balun_kick tkick=1n kick_v={kick_v}
xreference iref addit_reference
ven en_source 0 {vdd}
ren en_source en 200
xdut vdd 0 inp inn outp outn en iref addit
xload outp outn addit_load

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 0.5p 15n 0 0.5p
linearize
let outp = v(outp)
let outn = v(outn)
wrdata quiet.txt outp outn
.endc
.end
