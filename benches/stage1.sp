coifa first stage: follower offset at a held code, stage-1 node voltages, headroom and gain
.include ../spice/coifa.spice
.include amplifier.inc

* follower input
.param input=0.45

* signed trim code held on the pins, the sign selecting the dac
.param code=0
.param mag={abs(code)}

vsupply vdd 0 {vdd}
vin in_src 0 {input}
rin in_src inp 100
* the ac drive sits in the feedback path, because a drive at the input would give the pair
* a common mode whose gain adds to v1 and inflates the measured gain
vinj out fb_drive dc 0 ac 1
rfb fb_drive inn 100

* controls idle
rcal cal 0 1k
rhold hold 0 1k
rstrobe strobe 0 1k

* trim bits
vp0 trimp0_drive 0 {code > 0 ? vdd*(floor(mag/1) - 2*floor(mag/2)) : 0}
rp0 trimp0_drive trimp0 1k
vp1 trimp1_drive 0 {code > 0 ? vdd*(floor(mag/2) - 2*floor(mag/4)) : 0}
rp1 trimp1_drive trimp1 1k
vp2 trimp2_drive 0 {code > 0 ? vdd*(floor(mag/4) - 2*floor(mag/8)) : 0}
rp2 trimp2_drive trimp2 1k
vp3 trimp3_drive 0 {code > 0 ? vdd*(floor(mag/8) - 2*floor(mag/16)) : 0}
rp3 trimp3_drive trimp3 1k
vp4 trimp4_drive 0 {code > 0 ? vdd*(floor(mag/16) - 2*floor(mag/32)) : 0}
rp4 trimp4_drive trimp4 1k
vp5 trimp5_drive 0 {code > 0 ? vdd*(floor(mag/32) - 2*floor(mag/64)) : 0}
rp5 trimp5_drive trimp5 1k
vp6 trimp6_drive 0 {code > 0 ? vdd*(floor(mag/64) - 2*floor(mag/128)) : 0}
rp6 trimp6_drive trimp6 1k
vp7 trimp7_drive 0 {code > 0 ? vdd*(floor(mag/128) - 2*floor(mag/256)) : 0}
rp7 trimp7_drive trimp7 1k
vn0 trimn0_drive 0 {code < 0 ? vdd*(floor(mag/1) - 2*floor(mag/2)) : 0}
rn0 trimn0_drive trimn0 1k
vn1 trimn1_drive 0 {code < 0 ? vdd*(floor(mag/2) - 2*floor(mag/4)) : 0}
rn1 trimn1_drive trimn1 1k
vn2 trimn2_drive 0 {code < 0 ? vdd*(floor(mag/4) - 2*floor(mag/8)) : 0}
rn2 trimn2_drive trimn2 1k
vn3 trimn3_drive 0 {code < 0 ? vdd*(floor(mag/8) - 2*floor(mag/16)) : 0}
rn3 trimn3_drive trimn3 1k
vn4 trimn4_drive 0 {code < 0 ? vdd*(floor(mag/16) - 2*floor(mag/32)) : 0}
rn4 trimn4_drive trimn4 1k
vn5 trimn5_drive 0 {code < 0 ? vdd*(floor(mag/32) - 2*floor(mag/64)) : 0}
rn5 trimn5_drive trimn5 1k
vn6 trimn6_drive 0 {code < 0 ? vdd*(floor(mag/64) - 2*floor(mag/128)) : 0}
rn6 trimn6_drive trimn6 1k
vn7 trimn7_drive 0 {code < 0 ? vdd*(floor(mag/128) - 2*floor(mag/256)) : 0}
rn7 trimn7_drive trimn7 1k

.control
set num_threads=1
op

* follower offset at the held code
let offset_uv = (v(out) - v(inp)) * 1e6
echo "offset_uv = $&offset_uv"

* stage-1 nodes, balanced where v1 equals the mirror node
* these are schematic names, which the flat extracted core lacks, so run this bench with --schematic
let mirror_v = v(xdut.xcore.xstage1.mirror)
let v1_v = v(xdut.v1)
let foldn_v = v(xdut.xcore.foldn)
let foldp_v = v(xdut.xcore.foldp)
let loadn_v = v(xdut.xcore.xstage1.loadn)
let degn_v = v(xdut.xcore.xstage1.degn)
let tail_v = v(xdut.xcore.xstage1.tail)
let vbpc_v = v(xdut.vbpc)
let vbnc_v = v(xdut.vbnc)
let mirror_v1_mv = (mirror_v - v1_v) * 1e3
echo "mirror_v = $&mirror_v"
echo "v1_v = $&v1_v"
echo "mirror_v1_mv = $&mirror_v1_mv"
echo "foldp_v = $&foldp_v"
echo "foldn_v = $&foldn_v"
echo "loadn_v = $&loadn_v"
echo "degn_v = $&degn_v"
echo "tail_v = $&tail_v"
echo "vbpc_v = $&vbpc_v"
echo "vbnc_v = $&vbnc_v"

* voltage across each device on the mirror side
let pcas_vsd = loadn_v - mirror_v
let load_vsd = degn_v - loadn_v
let ncas_vds = mirror_v - foldn_v
let tail_vsd = v(vdd) - tail_v
let pair_vsd = tail_v - foldn_v
echo "pcas_vsd = $&pcas_vsd"
echo "load_vsd = $&load_vsd"
echo "ncas_vds = $&ncas_vds"
echo "tail_vsd = $&tail_vsd"
echo "pair_vsd = $&pair_vsd"

* saturation margins of the mirror-side sink and pair device
let sink_vdsat = @m.xdut.xcore.xstage1.xsinkn.msky130_fd_pr__nfet_01v8[vdsat]
let pair_vdsat = @m.xdut.xcore.xstage1.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sink_margin = foldn_v - sink_vdsat
let pair_margin = pair_vsd - abs(pair_vdsat)
echo "sink_margin = $&sink_margin"
echo "pair_margin = $&pair_margin"

* stage gains at 10 hz
ac lin 1 10 10
let a1 = mag(v(xdut.v1) / (v(xdut.gp) - v(xdut.gn)))
let a2 = mag(v(out) / v(xdut.v1))
let a1_db = db(a1)
let a2_db = db(a2)
echo "a1_db = $&a1_db"
echo "a2_db = $&a2_db"
.endc
.end
