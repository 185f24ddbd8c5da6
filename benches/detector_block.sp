addit_detector block testbench

.include benches/fixture.inc

.param amp_mv=500 amp_end_mv=500 t_step=1 en_on=1 iref_on=1 t_stop=8n
.param f0=12.5e9

vdd vdd 0 {vdd}
vss vss 0 0

* drive at D1, differential amplitude stepped at t_step
bdp d1p_src 0 v = {vdd} + 0.5e-3*({amp_mv} + ({amp_end_mv}-{amp_mv})*(time > {t_step}))*sin(2*pi*{f0}*time)
bdn d1n_src 0 v = {vdd} - 0.5e-3*({amp_mv} + ({amp_end_mv}-{amp_mv})*(time > {t_step}))*sin(2*pi*{f0}*time)
rdp d1p_src d1p 10
rdn d1n_src d1n 10

* enable through 200 ohm and reference
ven en_src 0 {vdd*en_on}
ren en_src en 200
xref iref addit_reference iref_ua={100*iref_on}

xdut vdd vss d1p d1n iref en enb vb1 vb2 ibin ibc ibo addit_detector

* core base current and wiring on VB1 and VB2
ib1 vb1 0 {10u*en_on}
ib2 vb2 0 {10u*en_on}
cvb1 vb1 0 0.3p
cvb2 vb2 0 0.3p

* power-down gate load of the four blocks
cenb enb 0 100f

* distribution loads, one diode-connected HBT per block
vmin ibin ibin_d 0
vmc ibc ibc_d 0
vmo ibo ibo_d 0
xqlin ibin_d ibin_d 0 0 npn13G2 Nx=1
xqlc ibc_d ibc_d 0 0 npn13G2 Nx=1
xqlo ibo_d ibo_d 0 0 npn13G2 Nx=1

.save v(vb1) v(vb2) i(vdd) i(vmin) i(vmc) i(vmo)
.save v(xdut.basep) v(xdut.basen) v(xdut.baser) v(xdut.detcol) v(xdut.repcol)
.save v(xdut.holdp) v(xdut.holdn) v(xdut.repemit)

.control
set num_threads=1

* amplitude sweep
foreach tag 000 300 400 500 600 700 800
  alterparam amp_mv=$tag
  alterparam amp_end_mv=$tag
  reset
  tran 0.25p 6n 0 0.25p
  let vos = v(vb1) - v(vb2)
  meas tran vos_avg avg vos from=5.2n to=6n
  let vos_mv = 1000*vos_avg
  echo "vos_mv_a$tag = $&vos_mv"
  if $tag = 500
    meas tran vb1_avg avg v(vb1) from=5.2n to=6n
    meas tran vos_max max vos from=5.92n to=6n
    meas tran vos_min min vos from=5.92n to=6n
    let ripple_mv = 500*(vos_max - vos_min)
    meas tran ibin_avg avg i(vmin) from=5.2n to=6n
    meas tran ibc_avg avg i(vmc) from=5.2n to=6n
    meas tran ibo_avg avg i(vmo) from=5.2n to=6n
    meas tran ivdd_avg avg i(vdd) from=5.2n to=6n
    let i_ibin_ua = 1e6*ibin_avg
    let i_ibc_ua = 1e6*ibc_avg
    let i_ibo_ua = 1e6*ibo_avg
    let i_active_ua = -1e6*ivdd_avg
    echo "vb1_v = $&vb1_avg"
    echo "ripple_mv = $&ripple_mv"
    echo "i_ibin_ua = $&i_ibin_ua"
    echo "i_ibc_ua = $&i_ibc_ua"
    echo "i_ibo_ua = $&i_ibo_ua"
    echo "i_active_ua = $&i_active_ua"
  end
  if $tag = 800
    let vbc = v(xdut.basep) - v(xdut.detcol)
    let vbcn = v(xdut.basen) - v(xdut.detcol)
    let vbcr = v(xdut.baser) - v(xdut.repcol)
    let vce = v(xdut.detcol) - v(xdut.holdp)
    let vcen = v(xdut.detcol) - v(xdut.holdn)
    let vcer = v(xdut.repcol) - v(xdut.repemit)
    meas tran vbc_p max vbc from=4n to=6n
    meas tran vbc_n max vbcn from=4n to=6n
    meas tran vbc_r max vbcr from=4n to=6n
    meas tran vce_p min vce from=4n to=6n
    meas tran vce_n min vcen from=4n to=6n
    meas tran vce_r min vcer from=4n to=6n
    let vbc_max_v = max(max(vbc_p, vbc_n), vbc_r)
    let vce_min_v = min(min(vce_p, vce_n), vce_r)
    echo "vbc_max_v = $&vbc_max_v"
    echo "vce_min_v = $&vce_min_v"
  end
end

* amplitude step from 0.4 to 0.6 V at a zero crossing
alterparam amp_mv=400
alterparam amp_end_mv=600
alterparam t_step=3.2e-9
reset
tran 0.25p 8n 0 0.25p
let vos = v(vb1) - v(vb2)
meas tran vos_lo avg vos from=2.4n to=3.2n
meas tran vos_hi avg vos from=7.2n to=8n
let v10 = vos_lo + 0.1*(vos_hi - vos_lo)
let v90 = vos_lo + 0.9*(vos_hi - vos_lo)
meas tran t10 when vos=v10 rise=1 from=3.2n
meas tran t90 when vos=v90 rise=1 from=3.2n
let t_rise_ns = 1e9*(t90 - t10)
let tau_ns = t_rise_ns/ln(9)
echo "t_rise_ns = $&t_rise_ns"
echo "tau_ns = $&tau_ns"

* asleep, reference off and on
* the drive is left off here, so a 10 ps step is enough
alterparam amp_mv=0
alterparam amp_end_mv=0
alterparam t_step=1
alterparam en_on=0
foreach ref 0 1
  alterparam iref_on=$ref
  reset
  tran 10p 20n 0 10p
  meas tran isleep avg i(vdd) from=15n to=20n
  let i_sleep_ua = -1e6*isleep
  if $ref = 0
    echo "i_sleep_ua_ref_off = $&i_sleep_ua"
  else
    echo "i_sleep_ua_ref_on = $&i_sleep_ua"
  end
end
.endc

.end
