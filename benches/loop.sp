coifa follower loop gain at 0.45 v, voltage and current injection
.include ../spice/coifa.spice
.include amplifier.inc

vsupply vdd 0 {vdd}
vin in_src 0 0.45
rin in_src inp 100

* injection between the output and the inverting pin
vinject inn out dc 0 ac 1
iinject 0 inn dc 0 ac 0

.include idle.inc

.control
set num_threads=1
save v(out) v(inn) i(vinject)
ac dec 40 1 10g
alter vinject acmag=0
alter iinject acmag=1
ac dec 40 1 10g

* middlebrook: tv from the voltage run, ti from the current run
let tv = -ac1.v(out) / ac1.v(inn)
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

* curve for the datasheet's plot
set wr_singlescale
wrdata loop.dat loop_db loop_phase
.endc
.end
