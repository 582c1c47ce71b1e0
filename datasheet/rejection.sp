coifa supply and common-mode rejection of the follower at 0.45 v
.include ../spice/coifa.spice
.include ../benches/amplifier.inc

vsupply vdd 0 dc {vdd} ac 1
vin in_src 0 dc 0.45 ac 0
rin in_src inp 100

* common mode: the same source ahead of inp and in series with the feedback, so inp - inn is -out
vcmfb inn_src out dc 0 ac 0
rfb inn_src inn 100

.include ../benches/idle.inc

.control
set num_threads=1
save v(out)
ac dec 20 1 1g
alter vsupply acmag=0
alter vin acmag=1
alter vcmfb acmag=1
ac dec 20 1 1g

* follower gain is one, so the output is the input-referred error
let psrr_db = -db(ac1.v(out))
let cmrr_db = -db(ac2.v(out))
let psrr_dc_db = psrr_db[0]
let cmrr_dc_db = cmrr_db[0]
echo "psrr_dc_db = $&psrr_dc_db"
echo "cmrr_dc_db = $&cmrr_dc_db"
set wr_singlescale
wrdata rejection.dat psrr_db cmrr_db
.endc
.end
