coifa output stage: dc gain from v1 at out = 0.45 V
.include ../spice/coifa_stage2.spice

vsupply vdd 0 {vdd}

* source bias as the bias block makes it, 10 uA into the pmos reference diode
ibench vbp 0 10u
xrefp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* driver gate through a source resistance
vdrive v1_src 0 0.6
rdrive v1_src v1 100k

* the amplifier's load
cload out 0 2p
rload out 0 20k

xdut v1 out vbp vdd 0 coifa_stage2

.control
set num_threads=1
save v(out)
dc vdrive 0.3 1.0 0.5m

* slope of out against v1 where out crosses 0.45 V
let v1_cross = -1
meas dc v1_cross when v(out)=0.45 fall=1
let slope = deriv(v(out))
let gain = -1
meas dc gain find slope at=v1_cross
if v1_cross > 0
  let gain_db = db(abs(gain))
  echo "v1_cross = $&v1_cross"
  echo "gain_db = $&gain_db"
else
  echo "error: out does not cross 0.45 V in the sweep"
end
.endc
.end
