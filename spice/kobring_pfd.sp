.subckt kobring_pfd ref fb up upb dn dnb vdd vss

* CLOCK INVERTERS
* one inverter on each input, so the flip-flops set on the falling edge of refb and fbb
Nui1 refb ref vdd vdd pmos_lvt l=20n nfin=3
Nui2 refb ref vss vss nmos_lvt l=20n nfin=3
Ndi1 fbb fb vdd vdd pmos_lvt l=20n nfin=3
Ndi2 fbb fb vss vss nmos_lvt l=20n nfin=3

* REFERENCE FLIP-FLOP
* D tied high. uq is the state node and is low when idle, so every node starts near its idle level and the
* operating point cannot settle on a half-reset state. Reset raises the precharge node up1, which keeps the
* flip-flop clear while ref is still high.
Nuf1 ux rstb vss vss nmos_lvt l=20n nfin=2
Nuf2 up1 refb ux vss nmos_lvt l=20n nfin=2
* slvt reset devices keep the flip-flop share of the reset pulse short
Nuf3 up1 rstb vdd vdd pmos_slvt l=20n nfin=8
Nuf4 uq up1 vss vss nmos_slvt l=20n nfin=12
Nuf5 uq refb uy vdd pmos_lvt l=20n nfin=3
Nuf6 uy up1 vdd vdd pmos_lvt l=20n nfin=3

* reference keepers, so that no node is left floating in any state
Nuk1 uqb uq vdd vdd pmos_lvt l=20n nfin=1
Nuk2 uqb uq vss vss nmos_lvt l=20n nfin=1
Nuk3 uq uqb vdd vdd pmos_lvt l=40n nfin=1
Nuk4 uq uqb vss vss nmos_lvt l=40n nfin=1
Nuk5 upk up1 vdd vdd pmos_lvt l=20n nfin=1
Nuk6 upk up1 vss vss nmos_lvt l=20n nfin=1
Nuk7 up1 upk vdd vdd pmos_lvt l=40n nfin=1
Nuk8 up1 upk vss vss nmos_lvt l=40n nfin=1

* REFERENCE OUTPUTS
* up through two inverters, upb through an inverter and a pass gate, and a weak cross-coupled pair ties their
* crossing to one instant. The ut inverter has a weak pull-up, so upb falls early and rises late. The up
* steering switch then closes before the dummy switch opens, and the wider up window cancels the pump's
* charge injection at matched inputs. The 12-fin stages switch the steering gates fast enough that the offset
* moves by under 3.5 ps over vctrl and temperature. With 2-fin stages it moved by 8 ps at ff with R and C at 1.2.
Nuo1 uc uq vdd vdd pmos_lvt l=20n nfin=4
Nuo2 uc uq vss vss nmos_lvt l=20n nfin=4
Nuo3 up uc vdd vdd pmos_lvt l=20n nfin=12
Nuo4 up uc vss vss nmos_lvt l=20n nfin=12
Nuo5 ut uq vdd vdd pmos_lvt l=20n nfin=3
Nuo6 ut uq vss vss nmos_lvt l=20n nfin=6
Nutg1 upb vdd ut vss nmos_lvt l=20n nfin=12
Nutg2 upb vss ut vdd pmos_lvt l=20n nfin=12
Nux1 up upb vdd vdd pmos_lvt l=20n nfin=3
Nux2 up upb vss vss nmos_lvt l=20n nfin=3
Nux3 upb up vdd vdd pmos_lvt l=20n nfin=3
Nux4 upb up vss vss nmos_lvt l=20n nfin=3

* FEEDBACK FLIP-FLOP
Ndf1 dx rstb vss vss nmos_lvt l=20n nfin=2
Ndf2 dp1 fbb dx vss nmos_lvt l=20n nfin=2
Ndf3 dp1 rstb vdd vdd pmos_slvt l=20n nfin=8
Ndf4 dq dp1 vss vss nmos_slvt l=20n nfin=12
Ndf5 dq fbb dy vdd pmos_lvt l=20n nfin=3
Ndf6 dy dp1 vdd vdd pmos_lvt l=20n nfin=3

* feedback keepers
Ndk1 dqb dq vdd vdd pmos_lvt l=20n nfin=1
Ndk2 dqb dq vss vss nmos_lvt l=20n nfin=1
Ndk3 dq dqb vdd vdd pmos_lvt l=40n nfin=1
Ndk4 dq dqb vss vss nmos_lvt l=40n nfin=1
Ndk5 dpk dp1 vdd vdd pmos_lvt l=20n nfin=1
Ndk6 dpk dp1 vss vss nmos_lvt l=20n nfin=1
Ndk7 dp1 dpk vdd vdd pmos_lvt l=40n nfin=1
Ndk8 dp1 dpk vss vss nmos_lvt l=40n nfin=1

* FEEDBACK OUTPUTS
* as the reference outputs, with a balanced dt inverter
Ndo1 dc dq vdd vdd pmos_lvt l=20n nfin=4
Ndo2 dc dq vss vss nmos_lvt l=20n nfin=4
Ndo3 dn dc vdd vdd pmos_lvt l=20n nfin=12
Ndo4 dn dc vss vss nmos_lvt l=20n nfin=12
Ndo5 dt dq vdd vdd pmos_lvt l=20n nfin=3
Ndo6 dt dq vss vss nmos_lvt l=20n nfin=3
Ndtg1 dnb vdd dt vss nmos_lvt l=20n nfin=12
Ndtg2 dnb vss dt vdd pmos_lvt l=20n nfin=12
Ndx1 dn dnb vdd vdd pmos_lvt l=20n nfin=3
Ndx2 dn dnb vss vss nmos_lvt l=20n nfin=3
Ndx3 dnb dn vdd vdd pmos_lvt l=20n nfin=3
Ndx4 dnb dn vss vss nmos_lvt l=20n nfin=3

* RESET
Nr1 rn uq vdd vdd pmos_slvt l=20n nfin=3
Nr2 rn dq vdd vdd pmos_slvt l=20n nfin=3
Nr3 rn uq rm vss nmos_slvt l=20n nfin=5
Nr4 rm dq vss vss nmos_slvt l=20n nfin=5
* Part of the pulse is the rise of rd through Rrd into the next gate. An RC delay spreads less over the corners than
* a gate chain, which keeps the pulse inside 25 to 40 ps. Every node of the loop is driven by wide devices and rd
* carries a 48-fin gate, so that doubling the wire load lengthens the pulse by under 4 ps. Rrd sets the pulse, by
* 1.6 ps per kOhm at ff and -40 C and 1.9 at ss and 125 C (measured with a 32-fin gate on rd).
Nrd1 rdp rn vdd vdd pmos_slvt l=20n nfin=6
Rrd rdp rd {7.2k*rscale}
Nrd2 rd rn vss vss nmos_slvt l=20n nfin=3
Nrd3 rstb rd vdd vdd pmos_slvt l=20n nfin=24
Nrd4 rstb rd vss vss nmos_slvt l=20n nfin=24

* WIRE LOADS
Cw1 refb vss {cwire}
Cw2 fbb vss {cwire}
Cw3 ux vss {cwire}
Cw4 up1 vss {cwire}
Cw5 uq vss {cwire}
Cw6 uy vss {cwire}
Cw7 uqb vss {cwire}
Cw8 upk vss {cwire}
Cw9 uc vss {cwire}
Cw10 ut vss {cwire}
Cw11 dx vss {cwire}
Cw12 dp1 vss {cwire}
Cw13 dq vss {cwire}
Cw14 dy vss {cwire}
Cw15 dqb vss {cwire}
Cw16 dpk vss {cwire}
Cw17 dc vss {cwire}
Cw18 dt vss {cwire}
Cw19 rn vss {cwire}
Cw20 rm vss {cwire}
Cw21 rd vss {cwire}
Cw22 rstb vss {cwire}
Cw23 rdp vss {cwire}

.ends kobring_pfd
