* bench fixtures shared by the macro and block testbenches

* lumped transformer balun
* the secondary halves differ by 1.21 in inductance, so the outputs differ by 1.10 in amplitude
.subckt addit_transformer pri outp outn
lpri pri 0 5n
lsecp outp ct 2.744n
lsecn ct outn 2.268n
kpp lpri lsecp 0.99
kpn lpri lsecn 0.99
kss lsecp lsecn 0.99
rct ct 0 1m
.ends addit_transformer

* 50 ohm source at pin_dbm through the balun
.subckt addit_balun outp outn pin_dbm=0 fin_ghz=12.5
vsrc src 0 dc 0 sin(0 {sqrt(8*50*1e-3*10**(pin_dbm/10))} {fin_ghz*1e9} 0 0 0)
rsrc src pri 50
xtransformer pri outp outn addit_transformer
.ends addit_balun

* 100 ohm differential load with 20 fF per side
.subckt addit_load outp outn
rload outp outn 100
cloadp outp 0 20f
cloadn outn 0 20f
.ends addit_load

* user reference, 100 uA with 100 kohm and 50 fF in parallel
.subckt addit_reference iref iref_ua=100
iref 0 iref dc {iref_ua*1u}
rref iref 0 100k
cref iref 0 50f
.ends addit_reference

* 50 ohm source that delivers one 20 ps differential kick at tkick, through the same balun
.subckt addit_balun_kick outp outn tkick=1n kick_v=0.5
vsrc src 0 dc 0 pulse(0 {kick_v} {tkick} 5p 5p 20p 1)
rsrc src pri 50
xtransformer pri outp outn addit_transformer
.ends addit_balun_kick

* enable through 200 ohm with 100 ps edges, rising at trise
.subckt addit_enable en trise=2n level=1.5
ven src 0 dc 0 pwl(0 0 {trise} 0 {trise+100p} {level})
ren src en 200
.ends addit_enable

* 50 ohm source whose power steps from pin_dbm to pin_step_dbm at tstep, through the same balun
.subckt addit_balun_step outp outn pin_dbm=-5 pin_step_dbm=5 fin_ghz=12.5 tstep=6n
.param low={sqrt(8*50*1e-3*10**(pin_dbm/10))} high={sqrt(8*50*1e-3*10**(pin_step_dbm/10))}
bsrc src 0 v = ({low} + ({high} - {low}) * u(time - {tstep})) * sin(2 * 3.14159265 * {fin_ghz} * 1e9 * time)
rsrc src pri 50
xtransformer pri outp outn addit_transformer
.ends addit_balun_step
