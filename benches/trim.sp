* jolmix trim search: the control logic's rtl in the loop, LO on, no RF, one mismatch sample a run
* noise is left out (a noiseless comparator, N = 1): the logic bench covers it
.include ../ip/jolmix.spice
.param flo=4e9 frf=4e9 arf=0 alo=0.15
.include cosim.spice
Vband1 band1 0 0
Vband0 band0 0 0
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim.vvp"] delay=2n
* the lo frequency as a vector, for whole lo periods in the control block
Vflo flo_node 0 {flo}
* klu: the same figures as the default solver, in two thirds of the time; a 20 ps step, not the
* other benches' 10 ps: it moves the offset that the search trims, in the same run, by tens of uV
.options klu
.tran 2p 365n 0 20p
.save v(outp) v(outn) v(busy) v(done) v(flo_node) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(vdd)
.control
set num_threads=1
run
echo "note: this bench leaves noise out (a noiseless comparator and transient, N = 1): the logic bench covers noise"
* a search that never ends leaves t_done out, and the lines that need it fail the run
meas tran t_busy when v(busy)=0.5 rise=1
meas tran t_done when v(done)=0.5 rise=1
let t_search_ns = (t_done - t_busy) * 1e9
echo "t_search_ns = $&t_search_ns"
* residual: mean over the last 10 ns in whole lo periods, after done (the code is final a clock before it)
let t_end = time[length(time) - 1]
let f_lo = v(flo_node)[0]
let t_from = t_end - floor(10e-9 * f_lo) / f_lo
if t_done lt t_from
  meas tran vres_p avg v(outp) from=$&t_from to=$&t_end
  meas tran vres_n avg v(outn) from=$&t_from to=$&t_end
  let vres_mv = (vres_p - vres_n) * 1000
  echo "vres_mv = $&vres_mv"
  let high = v(vdd)[length(time) - 1] / 2
  let magnitude = 0
  let weight = 1
  foreach pin code0 code1 code2 code3 code4 code5 code6
    let magnitude = magnitude + weight * (v($pin)[length(time) - 1] gt high)
    let weight = weight * 2
  end
  let code_found = magnitude * (1 - 2 * (v(code7)[length(time) - 1] gt high))
  echo "code = $&code_found"
end
.endc
