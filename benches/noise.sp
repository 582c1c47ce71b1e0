coifa input-referred noise of the follower at 0.45 v, code 0
.include ../spice/coifa.spice
.include amplifier.inc

vsupply vdd 0 {vdd}
vin in_src 0 dc 0.45 ac 1
rin in_src inp 100
rfb out inn 100

.include idle.inc

.control
set num_threads=1
* klu gives wrong noise, so the sparse solver is chosen here
option sparse

* one point a decade from 1 khz to 1 mhz, with a summary interval so that every
* device's part is kept; benches/noise_parts.py reads the densities and the sinks' share
noise v(out) vin dec 1 1e3 1e6 1
setplot noise1
set filetype=ascii
write noise_parts.raw all

* 0.1 hz to 10 hz, integrated over that band alone
noise v(out) vin dec 20 0.1 10
setplot noise4
let noise_lf_uv = inoise_total * 1e6
echo "noise_lf_uv = $&noise_lf_uv"
.endc
.end
