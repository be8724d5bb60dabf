* jolmix_core
.include jolmix_gm.spice
.include jolmix_quad.spice
.include jolmix_load.spice

.subckt jolmix_core rfp rfn lop lon fp fn ifp ifn vcs vcs_o vcm vbt vbc vbp vlo vref vdd vss
xgm rfp rfn fp fn vcm vbt vbc vss jolmix_gm
xquad fp fn lop lon ifp ifn vcs vlo vdd vss jolmix_quad
xload ifp ifn vcs_o vref vbp vdd vss jolmix_load
.ends jolmix_core
