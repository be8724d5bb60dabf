* jolmix_choke
.subckt jolmix_choke a b
* resonates near 160 fF at 3.9 GHz
L1 a m 10n
* Q of 8 at 4 GHz
R1 m b 31.4
.ends jolmix_choke
