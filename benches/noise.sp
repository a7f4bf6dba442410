* Input-referred noise, 1 to 450 MHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/cells.sp
.include lib/frontend.sp
.include lib/channel.sp
.param vdd=1.8

iph k photo dc 0 ac 1
vinj inj_drive 0 0
rinj inj_drive inj_en 1k
vhold hold_drive 0 0
rhold hold_drive agc_hold 1k

.control
* mid-band transimpedance at 10 MHz
ac lin 1 10meg 10meg
let zt_ohm = mag(v(out))
set zt = "$&zt_ohm"
print zt_ohm

* output noise integrated over the band; the sparse solver, because KLU breaks .noise
noise v(out) iph dec 40 1meg 450meg 1

* keep the densities for the datasheet's plot
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt inoise_spectrum onoise_spectrum

setplot noise2
let in_rms_na = onoise_total / $zt * 1e9
let out_rms_uv = onoise_total * 1e6
print out_rms_uv
print in_rms_na
.endc
.end
