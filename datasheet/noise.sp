coifa input-referred noise of the follower at 0.45 v, small-signal estimate
.include ../spice/coifa.spice
.include ../benches/amplifier.inc

vsupply vdd 0 {vdd}
vin in_src 0 dc 0.45 ac 1
rin in_src inp 100
rfb out inn 100

.include ../benches/idle.inc

.control
set num_threads=1
* klu gives wrong noise, so the sparse solver is chosen here
option sparse
noise v(out) vin dec 20 0.1 100meg
setplot noise1
let density = inoise_spectrum
set wr_singlescale
wrdata noise.dat density

* output noise over the whole sweep, 0.1 hz to 100 mhz
setplot noise2
let output_noise_uv = onoise_total * 1e6
echo "output_noise_uv = $&output_noise_uv"
.endc
.end
