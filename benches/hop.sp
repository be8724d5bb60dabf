* jolmix band hop: band 0 at +127, band 1 at -127, band switched at 45 ns through the logic's mux
.include ../ip/jolmix.spice
.param flo=4e9 frf=4e9 arf=0 alo=0.15
.include cosim.spice
Vband1 band1 0 0
* a standard-cell edge, 0.2 ns
Vband0 band0 0 pwl(0 0 45n 0 45.2n {vdd})
* the logic's band-to-code delay: 2 ns, the flow's limit at the slow corner
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hop.vvp"] delay=2n
* klu: the same figures as the default solver, in two thirds of the time
.options klu
.tran 2p 75n 0 10p
.save v(outp) v(outn) v(band0) v(vdd)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata hop.dat v(outp) v(outn) v(band0) v(vdd)
.endc
