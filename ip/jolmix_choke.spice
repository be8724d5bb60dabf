* jolmix_choke: lumped model of one fold-node choke coil (outside the drawn core).
* a: supply side, b: fold node. Carries the transconductor's 1.0 mA DC (one side).
.subckt jolmix_choke a b
* 10 nH: resonates with about 160 fF per fold node at 3.9 GHz, the band's geometric centre
L1 a m 10n
* 31.4 ohm series: Q = 2*pi*4 GHz*10 nH / 31.4 = 8 at 4 GHz; 31 mV DC drop at 1.0 mA
R1 m b 31.4
.ends jolmix_choke
