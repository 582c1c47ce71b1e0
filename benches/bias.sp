coifa bias generator: supply current and bias voltages after start-up
.include ../spice/coifa_bias.spice

* 1 us supply ramp with the bench current present from the start
vsupply vdd 0 pwl(0 0 1u {vdd})
ibench 0 ibias 10u
xdut ibias vbp vbpc vbnc vbt vdd 0 coifa_bias

* both folded branches of stage 1 on a supply of their own, so that their current stays out of
* the figure: the tail in halves, the sinks on ibias and the nmos cascodes on vbnc
vbranch branch 0 pwl(0 0 1u {vdd})
xtail fold vbp branch branch sky130_fd_pr__pfet_01v8 w=50 l=1 nf=2 m=2 ad=14.5 as=14.5 pd=52 ps=52
xsink fold ibias 0 0 sky130_fd_pr__nfet_01v8 w=300 l=4 nf=12 m=2 ad=87 as=87 pd=307 ps=307
xcasc branch vbnc fold 0 sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 m=2 ad=23.2 as=23.2 pd=84.6 ps=84.6

* the other gates, estimated as 2/3 cox w l at 8.3 ff/um2
* vbp: the stage-2 source (500 um2), vbpc: the stage-1 pmos cascodes and the 16 dac cascodes (264 um2),
* vbt: the 510 units of both dacs (8160 um2)
cvbp vbp 0 2.8p
cvbpc vbpc 0 1.5p
cvbt vbt 0 45p

.control
set num_threads=1
save i(vsupply) v(vbp) v(vbpc) v(vbnc) v(vbt) v(fold) v(xdut.vbpl)
tran 10n 40u 0 20n

* sentinels, since a failed meas keeps the value it had
let supply_avg = 1
let vbt_exit = -1

* supply current from the vdd pin only, so the bench current is not counted
meas tran supply_avg avg i(vsupply) from=35u to=40u

* bias voltages at the end, the replica gap and the sinks' drain
meas tran vbp_v find v(vbp) at=40u
meas tran vbpc_v find v(vbpc) at=40u
meas tran vbnc_v find v(vbnc) at=40u
meas tran vbt_v find v(vbt) at=40u
meas tran fold_v find v(fold) at=40u
meas tran vbpl_v find v(xdut.vbpl) at=40u
let gap_v = vbpl_v - vbpc_v
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vbnc_v = $&vbnc_v"
echo "vbt_v = $&vbt_v"
echo "gap_v = $&gap_v"
echo "fold_v = $&fold_v"

* vbt settling, the last exit from a 1 mv band about its final value
let vbt_err = abs(v(vbt) - vbt_v)
meas tran vbt_exit when vbt_err=1m fall=last
let vbt_settle_us = vbt_exit * 1e6
echo "vbt_settle_us = $&vbt_settle_us"

* the current counts only where the block is biased as its schematic says: the sinks at about
* 0.2 v, a replica gap of about 0.24 v, and vbt settled within 10 us of power-up
if supply_avg < 0 & fold_v > 0.1 & fold_v < 0.3 & gap_v > 0.18 & gap_v < 0.3 & vbt_exit > 0 & vbt_exit < 10u
  let supply_ua = -supply_avg * 1e6
  echo "supply_ua = $&supply_ua"
else
  echo "bias voltages out of place or supply current not measured: no supply_ua"
end
.endc
.end
