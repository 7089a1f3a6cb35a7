.subckt kobring_div2 ckp ckn outp outn nbias vdd vss

* TAIL REFERENCE
* The tails mirror a local leg of (vdd - Vgs)/Rref and not nbias, because nbias has no resistor spread while
* the loads have. Rref is of the loads' kind, so the tail current rises as R falls and I*R holds.
* switch wide enough to drop about 10 mV
Nrsw rtop en vdd vdd pmos_lvt l=20n nfin=16
* 18 uA at tt and 25 C, which keeps the tails at the current they had from nbias
Rref rtop ref {18k*rscale}
* one tail unit as its diode
Nref ref ref vss vss nmos_lvt l=40n nfin=4
* nbias only switches the leg, off while the bias block clamps nbias in power-down. Nen can sink about
* five times what Ren passes, so en sits within 30 mV of vss while the bias runs.
Ren vdd en {200k*rscale}
Nen en nbias vss vss nmos_lvt l=40n nfin=4
* The open switch still leaks a few hundred nA at 125 C, which the tails would mirror 15 times in
* power-down, so en also clamps their gate.
Nclr nbf en vss vss nmos_lvt l=20n nfin=1

* BIAS FILTER
* The tails kick their gate on every clock edge, so the reference reaches them through a local RC.
Rbf ref nbf {10k*rscale}
Cbf nbf vss {100f*cscale}

* MASTER LATCH (tracks while ckp is high)
* tail of 15 reference units, a long mirror for output resistance (about 240 uA at tt and 25 C, under
* 15 times the leg because its drain sits lower than the diode's)
Nmt mt nbf vss vss nmos_lvt l=40n nfin=4 m=15
* clock switches driven rail to rail, wide for a low drop
Nmck mst ckp mt vss nmos_slvt l=20n nfin=12
Nmhk msh ckn mt vss nmos_slvt l=20n nfin=12
* input pair takes the slave's output crossed, which closes the divide-by-two loop
Nmi1 mn outn mst vss nmos_slvt l=20n nfin=12
Nmi2 mp outp mst vss nmos_slvt l=20n nfin=12
* hold pair of two 20-fin instances a side, wide for a low current density, where gm/Id is high enough
* that the hold gain stays above 1 at ss and 125 C with R at 0.8
Nml1 myn mp msh vss nmos_slvt l=20n nfin=20
Nml2 myp mn msh vss nmos_slvt l=20n nfin=20
Nml3 myn mp msh vss nmos_slvt l=20n nfin=20
Nml4 myp mn msh vss nmos_slvt l=20n nfin=20
* split loads
* 4:1 from the split-load sweep at both ends of the R spread. At ss and 125 C with R at 0.8, 2:1 keeps
* 257 mV and 1:1 stops holding, while 4:1 keeps 337 mV and still splits the load.
Rm1p vdd mp {1200*rscale}
Rm1n vdd mn {1200*rscale}
Rm2p mp myp {300*rscale}
Rm2n mn myn {300*rscale}
* pmos clock loads, on only while tracking
Nmpp mp ckn vdd vdd pmos_lvt l=20n nfin=1
Nmpn mn ckn vdd vdd pmos_lvt l=20n nfin=1

* SLAVE LATCH (tracks while ckn is high)
Nst st nbf vss vss nmos_lvt l=40n nfin=4 m=15
Nsck sst ckn st vss nmos_slvt l=20n nfin=12
Nshk ssh ckp st vss nmos_slvt l=20n nfin=12
Nsi1 outn mp sst vss nmos_slvt l=20n nfin=12
Nsi2 outp mn sst vss nmos_slvt l=20n nfin=12
Nsl1 syn outp ssh vss nmos_slvt l=20n nfin=20
Nsl2 syp outn ssh vss nmos_slvt l=20n nfin=20
Nsl3 syn outp ssh vss nmos_slvt l=20n nfin=20
Nsl4 syp outn ssh vss nmos_slvt l=20n nfin=20
Rs1p vdd outp {1200*rscale}
Rs1n vdd outn {1200*rscale}
Rs2p outp syp {300*rscale}
Rs2n outn syn {300*rscale}
Nspp outp ckp vdd vdd pmos_lvt l=20n nfin=1
Nspn outn ckp vdd vdd pmos_lvt l=20n nfin=1

* WIRE LOADS
Cw1 mt vss {cwire}
Cw2 mst vss {cwire}
Cw3 msh vss {cwire}
Cw4 mp vss {cwire}
Cw5 mn vss {cwire}
Cw6 myp vss {cwire}
Cw7 myn vss {cwire}
Cw8 st vss {cwire}
Cw9 sst vss {cwire}
Cw10 ssh vss {cwire}
Cw11 syp vss {cwire}
Cw12 syn vss {cwire}
Cw13 outp vss {cwire}
Cw14 outn vss {cwire}
Cw15 nbf vss {cwire}
Cw16 ref vss {cwire}
Cw17 rtop vss {cwire}
Cw18 en vss {cwire}
.ends
