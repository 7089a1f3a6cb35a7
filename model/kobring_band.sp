* Behavioural band bank: its effect is in the ring model's band_code, so only the node loads stay.
.subckt kobring_band n0 n1 n2 n3 n4 n5 n6 n7 band3 band2 band1 band0 vdd vss
c0 n0 vss 1f
c1 n1 vss 1f
c2 n2 vss 1f
c3 n3 vss 1f
c4 n4 vss 1f
c5 n5 vss 1f
c6 n6 vss 1f
c7 n7 vss 1f
.ends kobring_band
