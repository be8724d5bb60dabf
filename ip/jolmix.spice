* jolmix: folded double-balanced down-conversion mixer, RF 3.1-5.0 GHz to zero IF, SKY130.
* Top level: the drawn core, the two fold chokes (coil models, off the core), the IF buffer
* driving the baseband's 1 pF inputs, and the bias. Hand-written.
* Ports: rfp rfn (RF in, AC-coupled inside), lop lon (LO in, AC-coupled inside),
*        outp outn (IF out, about 1.2 V DC), vdd vss.
.include jolmix_core.spice
.include jolmix_choke.spice
.include jolmix_buf.spice
.include jolmix_bias.spice

.subckt jolmix rfp rfn lop lon outp outn vdd vss
xbias vcm vbt vbc vbp vlo vref vdd vss jolmix_bias
* 10 nH fold chokes from vdd: they carry the transconductor's 2 mA and resonate the fold nodes
xlp vdd fp jolmix_choke
xln vdd fn jolmix_choke
* the CMFB output vcs_o drives the pair sources' gates vcs: the loop is closed here
xcore rfp rfn lop lon fp fn ifp ifn vcs vcs vcm vbt vbc vbp vlo vref vdd vss jolmix_core
xbuf ifp ifn outp outn vbp vdd vss jolmix_buf
.ends jolmix
