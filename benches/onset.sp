* AGC onset and linear range of the TIA at full gain
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/cells.sp
.include lib/frontend.sp
.include lib/channel.sp
.param vdd=1.8

* DC light with the AGC held, so that the TIA keeps its full gain
iph k photo dc 0
vinj inj_drive 0 0
rinj inj_drive inj_en 1k
vhold hold_drive 0 {vdd}
rhold hold_drive agc_hold 1k

.control
dc iph 0 160u 2u

* onset: the photocurrent at which DET falls to REF
let error = v(xdut.xchannel.det) - v(xdut.xchannel.ref)
meas dc onset when error=0 cross=1

* linear limit: the photocurrent at which the small-signal gain to OUT falls by 10%
let gain = deriv(v(out))
let relative = gain / gain[0]
meas dc linear when relative=0.9 cross=1

let onset_ua = onset * 1e6
let linear_ua = linear * 1e6
let onset_margin_ua = linear_ua - onset_ua
print onset_ua
print linear_ua
print onset_margin_ua
.endc
.end
