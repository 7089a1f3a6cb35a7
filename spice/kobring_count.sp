.subckt kobring_count clk divsel1 divsel0 fb_clk vdd vss

* CELLS
.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=2
.ends inv

.subckt nand2 a b y vdd vss
Nna y a n1 vss nmos_lvt l=20n nfin=2
Nnb n1 b vss vss nmos_lvt l=20n nfin=2
Npa y a vdd vdd pmos_lvt l=20n nfin=2
Npb y b vdd vdd pmos_lvt l=20n nfin=2
Cw1 n1 vss {cwire}
.ends nand2

.subckt nand3 a b c y vdd vss
Nna y a n1 vss nmos_lvt l=20n nfin=3
Nnb n1 b n2 vss nmos_lvt l=20n nfin=3
Nnc n2 c vss vss nmos_lvt l=20n nfin=3
Npa y a vdd vdd pmos_lvt l=20n nfin=2
Npb y b vdd vdd pmos_lvt l=20n nfin=2
Npc y c vdd vdd pmos_lvt l=20n nfin=2
Cw1 n1 vss {cwire}
Cw2 n2 vss {cwire}
.ends nand3

.subckt nor2 a b y vdd vss
Nna y a vss vss nmos_lvt l=20n nfin=2
Nnb y b vss vss nmos_lvt l=20n nfin=2
Npa p1 a vdd vdd pmos_lvt l=20n nfin=3
Npb y b p1 vdd pmos_lvt l=20n nfin=3
Cw1 p1 vss {cwire}
.ends nor2

.subckt nor3 a b c y vdd vss
Nna y a vss vss nmos_lvt l=20n nfin=2
Nnb y b vss vss nmos_lvt l=20n nfin=2
Nnc y c vss vss nmos_lvt l=20n nfin=2
Npa p1 a vdd vdd pmos_lvt l=20n nfin=3
Npb p2 b p1 vdd pmos_lvt l=20n nfin=3
Npc y c p2 vdd pmos_lvt l=20n nfin=3
Cw1 p1 vss {cwire}
Cw2 p2 vss {cwire}
.ends nor3

* y = !(a1 b1 + a2 b2)
.subckt aoi22 a1 b1 a2 b2 y vdd vss
Nna1 y a1 n1 vss nmos_lvt l=20n nfin=2
Nnb1 n1 b1 vss vss nmos_lvt l=20n nfin=2
Nna2 y a2 n2 vss nmos_lvt l=20n nfin=2
Nnb2 n2 b2 vss vss nmos_lvt l=20n nfin=2
Npa1 p1 a1 vdd vdd pmos_lvt l=20n nfin=3
Npb1 p1 b1 vdd vdd pmos_lvt l=20n nfin=3
Npa2 y a2 p1 vdd pmos_lvt l=20n nfin=3
Npb2 y b2 p1 vdd pmos_lvt l=20n nfin=3
Cw1 n1 vss {cwire}
Cw2 n2 vss {cwire}
Cw3 p1 vss {cwire}
.ends aoi22

* static master-slave flip-flop, rising edge, on the shared clock pair ckb and cki
.subckt flop d q ckb cki vdd vss
Nmt d ckb m vss nmos_lvt l=20n nfin=2
Nmt2 d cki m vdd pmos_lvt l=20n nfin=2
Nmi mb m vss vss nmos_lvt l=20n nfin=2
Npmi mb m vdd vdd pmos_lvt l=20n nfin=2
Nmf1 m cki mf vss nmos_lvt l=20n nfin=1
Nmf2 mf mb vss vss nmos_lvt l=20n nfin=1
Npmf1 m ckb mg vdd pmos_lvt l=20n nfin=1
Npmf2 mg mb vdd vdd pmos_lvt l=20n nfin=1
Nst mb cki s vss nmos_lvt l=20n nfin=2
Npst mb ckb s vdd pmos_lvt l=20n nfin=2
Nsi q s vss vss nmos_lvt l=20n nfin=2
Npsi q s vdd vdd pmos_lvt l=20n nfin=2
Nsf1 s ckb sf vss nmos_lvt l=20n nfin=1
Nsf2 sf q vss vss nmos_lvt l=20n nfin=1
Npsf1 s cki sg vdd pmos_lvt l=20n nfin=1
Npsf2 sg q vdd vdd pmos_lvt l=20n nfin=1
* Both storage nodes lean to 0 through 10 Mohm, so the operating point has no balanced latch. The
* count starts from 15, which reloads on the first clock, or from 0.
Rtm m vss {10meg*rscale}
Rts s vss {10meg*rscale}
Cw1 m vss {cwire}
Cw2 mb vss {cwire}
Cw3 s vss {cwire}
Cw4 mf vss {cwire}
Cw5 mg vss {cwire}
Cw6 sf vss {cwire}
Cw7 sg vss {cwire}
.ends flop

* CLOCK
Xck1 clk ckb vdd vss inv
Xck2 ckb cki vdd vss inv

* STATE
Xf0 d0 q0 ckb cki vdd vss flop
Xf1 d1 q1 ckb cki vdd vss flop
Xf2 d2 q2 ckb cki vdd vss flop
Xf3 d3 q3 ckb cki vdd vss flop
Xi0 q0 qb0 vdd vss inv
Xi1 q1 qb1 vdd vss inv
Xi2 q2 qb2 vdd vss inv
Xi3 q3 qb3 vdd vss inv

* CARRIES
Xc1 q1 q0 p1b vdd vss nand2
Xc1i p1b p1 vdd vss inv
Xc2 q2 q1 q0 p2b vdd vss nand3
Xc2i p2b p2 vdd vss inv

* RELOAD
* The count returns to 0 from any state at or above the terminal count, so a power-up state
* outside the sequence is left on the next clock.
Xr1 q0 q1 q2 low3 vdd vss nor3
Xr2 divsel1 low3 above vdd vss nand2
Xr3 q3 above reload9b vdd vss nand2
Xr4 divsel1 divsel0 by8 vdd vss nor2
Xr5 by8 p2 reload7b vdd vss nand2
Xr6 reload9b reload7b reload vdd vss nand2

* NEXT STATE
Xn0 reload q0 d0 vdd vss nor2
Xe1 q1 qb0 qb1 q0 e1 vdd vss aoi22
Xn1 reload e1 d1 vdd vss nor2
Xe2 q2 p1b qb2 p1 e2 vdd vss aoi22
Xn2 reload e2 d2 vdd vss nor2
Xe3 q3 p2b qb3 p2 e3 vdd vss aoi22
Xn3 reload e3 d3 vdd vss nor2

* OUTPUT
Nnob fbb q2 vss vss nmos_lvt l=20n nfin=2
Npob fbb q2 vdd vdd pmos_lvt l=20n nfin=2
Nno fb_clk fbb vss vss nmos_lvt l=20n nfin=6
Npo fb_clk fbb vdd vdd pmos_lvt l=20n nfin=6

* WIRE LOADS
Cw1 ckb vss {cwire}
Cw2 cki vss {cwire}
Cw3 q0 vss {cwire}
Cw4 q1 vss {cwire}
Cw5 q2 vss {cwire}
Cw6 q3 vss {cwire}
Cw7 qb0 vss {cwire}
Cw8 qb1 vss {cwire}
Cw9 qb2 vss {cwire}
Cw10 qb3 vss {cwire}
Cw11 d0 vss {cwire}
Cw12 d1 vss {cwire}
Cw13 d2 vss {cwire}
Cw14 d3 vss {cwire}
Cw15 p1 vss {cwire}
Cw16 p1b vss {cwire}
Cw17 p2 vss {cwire}
Cw18 p2b vss {cwire}
Cw19 low3 vss {cwire}
Cw20 above vss {cwire}
Cw21 reload9b vss {cwire}
Cw22 by8 vss {cwire}
Cw23 reload7b vss {cwire}
Cw24 reload vss {cwire}
Cw25 e1 vss {cwire}
Cw26 e2 vss {cwire}
Cw27 e3 vss {cwire}
Cw28 fbb vss {cwire}
Cw29 fb_clk vss {cwire}
.ends kobring_count
