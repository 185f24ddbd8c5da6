ADDIT wake-up bench
.include spice/addit.spice
.include benches/fixture.inc

.param pin_dbm=0 fin_ghz=12.5 wake_ns=30
.csparam fin_ghz={fin_ghz}
.csparam wake_ns={wake_ns}

vdd vdd 0 {vdd}
xbalun inp inn addit_balun pin_dbm={pin_dbm} fin_ghz={fin_ghz}
xreference iref addit_reference
xenable en addit_enable trise=2n level={vdd}
xdut vdd 0 inp inn outp outn en iref addit
xload outp outn addit_load

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(en) v(xdut.vb1) v(xdut.vb2) v(xdut.ibin) v(xdut.ibc) v(xdut.ibo)

let fundamental = fin_ghz * 1e9
let record_step = 1 / (fundamental * 160)
let stop = wake_ns * 1e-9
tran $&record_step $&stop 0 0.5p

linearize
let outp = v(outp)
let outn = v(outn)
let en = v(en)
let vb1 = v(xdut.vb1)
let vb2 = v(xdut.vb2)
let ibin = v(xdut.ibin)
let ibc = v(xdut.ibc)
let ibo = v(xdut.ibo)
wrdata wake.txt outp outn en vb1 vb2 ibin ibc ibo
.endc
.end
