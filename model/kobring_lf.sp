* Behavioural loop filter: the real R, C1 and C2 with an ideal preset switch.
.subckt kobring_lf vctrl preset vmid vdd vss
r1 vctrl vc1 {4k * rscale}
c1 vc1 vss {80p * cscale}
c2 vctrl vss {1p * cscale}
spreset vctrl vmid preset vss preset_switch
.model preset_switch sw (vt={vdd/2} vh=0.01 ron=100 roff=1e12)
.ends kobring_lf
