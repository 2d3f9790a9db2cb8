.subckt coil TP TN CT VSS
* halves
l1 TP np 0.45n  $ half of 0.9 nH differential, about 1.4 pF a side tunes it to 6.4 GHz
r1 np CT 1.81  $ 2*pi*6.4G*0.45n/10, so each half has a Q of 10 at 6.4 GHz
l2 TN nn 0.45n  $ half of 0.9 nH differential, about 1.4 pF a side tunes it to 6.4 GHz
r2 nn CT 1.81  $ 2*pi*6.4G*0.45n/10, so each half has a Q of 10 at 6.4 GHz
* substrate
c1 TP VSS 25f  $ half of an estimated 50 fF of turns over substrate, lumped at each end
c2 TN VSS 25f  $ half of an estimated 50 fF of turns over substrate, lumped at each end
.ends coil
