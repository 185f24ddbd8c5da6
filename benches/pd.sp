ADDIT power-down bench
.include spice/addit.spice
.include benches/fixture.inc

.param pin_dbm=0 fin_ghz=12.5 iref_ua=0
.csparam supply={vdd}

vdd vdd 0 {vdd}
xbalun inp inn addit_balun pin_dbm={pin_dbm} fin_ghz={fin_ghz}
xreference iref addit_reference iref_ua={iref_ua}
ven en_source 0 0
ren en_source en 200
xdut vdd 0 inp inn outp outn en iref addit
xload outp outn addit_load

.control
set noaskquit
save i(vdd) l.xdut.xnetwork.xlin.la#branch l.xdut.xnetwork.xlin.lb#branch
+ l.xdut.xnetwork.xlmidp.lind#branch l.xdut.xnetwork.xlmidn.lind#branch
+ l.xdut.xnetwork.xloutp.lind#branch l.xdut.xnetwork.xloutn.lind#branch

* asleep with the reference off, then live, 20 ns each, rail current over the last 5 ns and
* its change against the 5 ns before
setplot const
let worst = 0
let worst_drift = 0
foreach reference 0 100
  alterparam iref_ua = $reference
  reset
  tran 1p 20n 0 1p
  * la runs from d1p to the tap, lb from the tap to d1n
  let input = l.xdut.xnetwork.xlin.lb#branch - l.xdut.xnetwork.xlin.la#branch
  let core = l.xdut.xnetwork.xlmidp.lind#branch + l.xdut.xnetwork.xlmidn.lind#branch
  let output = l.xdut.xnetwork.xloutp.lind#branch + l.xdut.xnetwork.xloutn.lind#branch
  meas tran rail avg i(vdd) from=15n to=20n
  meas tran rail_before avg i(vdd) from=10n to=15n
  meas tran input_avg avg input from=15n to=20n
  meas tran core_avg avg core from=15n to=20n
  meas tran output_avg avg output from=15n to=20n
  let total_ua = -rail * 1e6
  let input_ua = input_avg * 1e6
  let core_ua = core_avg * 1e6
  let output_ua = output_avg * 1e6
  let bias_ua = total_ua - input_ua - core_ua - output_ua
  let drift_ua = abs(rail - rail_before) * 1e6
  echo "i_vdd_ua_ref$reference = $&total_ua"
  echo "i_input_ua_ref$reference = $&input_ua"
  echo "i_core_ua_ref$reference = $&core_ua"
  echo "i_output_ua_ref$reference = $&output_ua"
  echo "i_bias_ua_ref$reference = $&bias_ua"
  echo "i_vdd_drift_ua_ref$reference = $&drift_ua"
  if total_ua > const.worst
    let const.worst = total_ua
  end
  if drift_ua > const.worst_drift
    let const.worst_drift = drift_ua
  end
  destroy all
end
setplot const
echo "i_vdd_ua = $&worst"
echo "i_vdd_drift_ua = $&worst_drift"
.endc
.end
