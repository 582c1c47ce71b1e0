comparator decision time

vsupply vdd 0 {vdd}

* strobe, 5 MHz through a kit buffer
vclock clock 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
xdriver clock 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
cstrobe strobe 0 5f

* inputs, stepped 10 ns after each strobe falls
* case 0 presets the latch low, then the expected decision alternates 1, 0, 1, ...
* cases: +5 mV, -5 mV, both swapped, inp at 1.6 V and 0.02 V, inn at 0.02 V and 1.6 V
vinp sourcep 0 pwl(0 0.445
+ 210n 0.445 211n 0.455  410n 0.455 411n 0.445  610n 0.445 611n 0.45   810n 0.45 811n 0.45
+ 1010n 0.45 1011n 1.6  1210n 1.6 1211n 0.02  1410n 0.02 1411n 0.445  1610n 0.445 1611n 0.455)
vinn sourcen 0 pwl(0 0.45
+ 210n 0.45 211n 0.45  410n 0.45 411n 0.45  610n 0.45 611n 0.445  810n 0.445 811n 0.455
+ 1010n 0.455 1011n 0.455  1210n 0.455 1211n 0.445  1410n 0.445 1411n 0.02  1610n 0.02 1611n 1.6)
rinp sourcep inp 1k
cinp inp 0 2p
rinn sourcen inn 1k
cinn inn 0 2p

xdut inp inn strobe comp vdd 0 coifa_comparator
ccomp comp 0 5f

.save v(strobe) v(comp) v(vdd)

.control
set num_threads=1
tran 0.05n 1800n

let half = v(vdd)[0]/2
let high = 0.9*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let worst = 0
let wrong = 0
let case = 1
foreach name above below above_swapped below_swapped inp_high inp_low inn_low inn_high
  let expected = case - 2*floor(case/2)
  let edge = case + 1

  * edge and crossing, with sentinels because a failed meas keeps its vector
  let strobe_edge = -1
  let comp_edge = -1
  let comp_level = -1
  meas tran strobe_edge when v(strobe)=half rise=$&edge
  if strobe_edge gt 0
    if expected gt 0
      meas tran comp_edge when v(comp)=half rise=1 td=$&strobe_edge
    else
      meas tran comp_edge when v(comp)=half fall=1 td=$&strobe_edge
    end
    let probe = strobe_edge + 95e-9
    meas tran comp_level find v(comp) at=$&probe
  end

  * a decision counts only if comp crossed the right way within the strobe pulse and stayed
  let delay = comp_edge - strobe_edge
  let settled = ((expected gt 0) and (comp_level gt high)) or ((expected eq 0) and (comp_level lt low) and (comp_level gt -0.5))
  let valid = (strobe_edge gt 0) and (comp_edge gt strobe_edge) and (delay lt 95e-9) and settled
  if valid
    let ns = delay*1e9
    echo "decide_{$name}_ns = $&ns"
    if delay gt worst
      let worst = delay
    end
  else
    echo "comparator case $name failed or decided wrong"
    let wrong = wrong + 1
  end
  let case = case + 1
end

if wrong eq 0
  let worst_ns = worst*1e9
  echo "decide_ns = $&worst_ns"
end
.endc

.end
