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
save v(outp) v(outn) v(inp) v(inn) i(vdd) v(xdut.xoutput.tail) v(xdut.c3p) v(xdut.c3n) v(xdut.tail)
+ v(xdut.d1p) v(xdut.d1n) v(xdut.xinput.tail)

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

* largest collector-emitter voltage of each pair, over the record window
let out_high = (v(outp) + v(outn) + abs(v(outp) - v(outn))) / 2
let core_high = (v(xdut.c3p) + v(xdut.c3n) + abs(v(xdut.c3p) - v(xdut.c3n))) / 2
let input_high = (v(xdut.d1p) + v(xdut.d1n) + abs(v(xdut.d1p) - v(xdut.d1n))) / 2
let vce_output = out_high - v(xdut.xoutput.tail)
let vce_core = core_high - v(xdut.tail)
let vce_input = input_high - v(xdut.xinput.tail)
meas tran vce_output_max max vce_output from=$&window_start to=8n
meas tran vce_core_max max vce_core from=$&window_start to=8n
meas tran vce_input_max max vce_input from=$&window_start to=8n
let vce_max_v = (vce_output_max + vce_core_max + abs(vce_output_max - vce_core_max)) / 2
let vce_max_v = (vce_max_v + vce_input_max + abs(vce_max_v - vce_input_max)) / 2
echo "vce_max_v = $&vce_max_v"

linearize v(outp) v(outn)
let outp = v(outp)
let outn = v(outn)
let f0 = outp * 0 + fin_ghz * 1e9
wrdata tone.txt outp outn f0
.endc
.end
