coifa follower loop gain at 0.45 v, voltage and current injection
.include ../spice/coifa.spice

vsupply vdd 0 {vdd}
ibench 0 ibias 10u
vcm vcm_src 0 0.45
rcm vcm_src vcm 100
vin in_src 0 0.45
rin in_src inp 100
cload out 0 2p
rload out 0 20k

* injection between the output and the inverting pin
vinject feedback out dc 0 ac 1
iinject 0 feedback dc 0 ac 0

* controls idle, code 0
rcal cal 0 1k
rhold hold 0 1k
rstrobe strobe 0 1k
rp0 trimp0 0 1k
rp1 trimp1 0 1k
rp2 trimp2 0 1k
rp3 trimp3 0 1k
rp4 trimp4 0 1k
rp5 trimp5 0 1k
rp6 trimp6 0 1k
rp7 trimp7 0 1k
rn0 trimn0 0 1k
rn1 trimn1 0 1k
rn2 trimn2 0 1k
rn3 trimn3 0 1k
rn4 trimn4 0 1k
rn5 trimn5 0 1k
rn6 trimn6 0 1k
rn7 trimn7 0 1k

xdut inp feedback out vcm ibias cal hold strobe
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimp6 trimp7
+ trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 trimn6 trimn7
+ comp vdd 0 coifa

.control
set num_threads=1
save v(out) v(feedback) i(vinject)
ac dec 40 1 10g
alter vinject acmag=0
alter iinject acmag=1
ac dec 40 1 10g

* middlebrook: tv from the voltage run, ti from the current run
let tv = -ac1.v(out) / ac1.v(feedback)
let ti = i(vinject) / (1 - i(vinject))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)

let unity_hz = -1
let margin = -1000
let low_db = loop_db[0]
meas ac unity_hz when loop_db=0 fall=1
meas ac margin find loop_phase at=unity_hz

if low_db > -1000
  let gain_db = low_db
  echo "gain_db = $&gain_db"
end
if unity_hz > 0
  let ugf_mhz = unity_hz / 1e6
  echo "ugf_mhz = $&ugf_mhz"
  if margin > -1000
    let pm_deg = 180 + margin
    echo "pm_deg = $&pm_deg"
  end
end
.endc
.end
