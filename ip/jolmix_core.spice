* jolmix_core: the drawn cell of jolmix - RF transconductor, folded PMOS switching quad with its
* I_pair sources and C_f, and the IF load with its CMFB. Hand-written.
* The CMFB loop closes outside this cell (the top ties vcs_o to vcs), so that a bench can break
* it on the extracted core.
.include jolmix_gm.spice
.include jolmix_quad.spice
.include jolmix_load.spice

.subckt jolmix_core rfp rfn lop lon fp fn ifp ifn vcs vcs_o vcm vbt vbc vbp vlo vref vdd vss
* RF pins -> NMOS pair -> fold nodes fp/fn (fed by the chokes outside the cell)
xgm rfp rfn fp fn vcm vbt vbc vss jolmix_gm
* fold nodes -> C_f -> current-fed PMOS pairs, commutated by the LO, into the IF nodes
xquad fp fn lop lon ifp ifn vcs vlo vdd vss jolmix_quad
* IF loads and the CMFB that trims the pairs' sources through vcs_o
xload ifp ifn vcs_o vref vbp vdd vss jolmix_load
.ends jolmix_core
