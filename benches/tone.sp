ADDIT tone bench
.include spice/addit.spice
.include benches/fixture.inc

.param pin_dbm=0 fin_ghz=12.5
.csparam fin_ghz={fin_ghz}
.csparam supply={vdd}

vdd vdd 0 {vdd}
xbalun inp inn addit_balun pin_dbm={pin_dbm} fin_ghz={fin_ghz}
xreference iref addit_reference
ven en_source 0 {vdd}
ren en_source en 200
xdut vdd 0 inp inn outp outn en iref addit
xload outp outn addit_load

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn) i(vdd)

* 160 samples a period for the record, 0.25 ps steps at most for the solver
let fundamental = fin_ghz * 1e9
let record_step = 1 / (fundamental * 160)
let window_start = 8n - 16 / fundamental
tran $&record_step 8n 0 0.25p

meas tran i_supply avg i(vdd) from=$&window_start to=8n
meas tran inp_pp pp v(inp) from=$&window_start to=8n
meas tran inn_pp pp v(inn) from=$&window_start to=8n
let p_dc_mw = (-i_supply + 100u) * supply * 1e3
let balun_ratio = inp_pp / inn_pp
echo "p_dc_mw = $&p_dc_mw"
echo "balun_ratio = $&balun_ratio"

linearize v(outp) v(outn)
let outp = v(outp)
let outn = v(outn)
let f0 = outp * 0 + fin_ghz * 1e9
wrdata tone.txt outp outn f0
.endc
.end
