* jolmix offset: LO on, no RF, one mismatch sample a run
.include ../ip/jolmix.spice
.param flo=4e9 frf=4e9 arf=0 alo=0.15
.include drive.spice
Vsup vdd 0 {vdd}
.tran 2p 100n 0 10p
.save v(outp) v(outn)
.control
set num_threads=1
run
* a measure that finds nothing leaves its vector out, and the let that needs it fails the run
meas tran voutp avg v(outp) from=60n to=100n
meas tran voutn avg v(outn) from=60n to=100n
let vos_mv = (voutp - voutn) * 1000
echo "vos_mv = $&vos_mv"
.endc
