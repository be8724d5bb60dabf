* A loop of known gain for the Tian measurement: written for the tests, not a product circuit.
* b -> G1 (1 mS) into node m (100 kohm || 1.59 pF: pole at 1 MHz) -> G2 (0.1 mS) into node a,
* a has 10 kohm || 150 fF, b has 1 Mohm || 10 fF. Vi breaks the loop between a (driving) and b.
* T(s) = g1 g2 Z1(s) / (Ya(s) + Yb(s)), positive at low frequency (negative feedback).
G1 m 0 b 0 1m
R1 m 0 100k
C1 m 0 1.5915p
G2 0 a m 0 0.1m
Ra a 0 10k
Ca a 0 150f
Rb b 0 1meg
Cb b 0 10f
Vi b a dc 0 ac 1
Ii 0 a dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
ac dec 40 1k 10g
let va = v(a)
wrdata tian1.dat va
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 1k 10g
let ib = -i(vi)
wrdata tian2.dat ib
.endc
.end
