* Behavioural pump: unit current times the enabled count, switched by up and dn.
.subckt kobring_cp up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en vctrl icp_ref vdd vss
.func on(x) {0.5 * (1 + tanh(20 * (x / vdd - 0.5)))}
bpump vss vctrl i = {cp_unit} * (16 * on(v(icp4)) + 8 * on(v(icp3)) + 4 * on(v(icp2)) + 2 * on(v(icp1)) + on(v(icp0)))
+ * on(v(cp_en)) * ((1 + cp_mismatch / 2) * on(v(up)) - (1 - cp_mismatch / 2) * on(v(dn)))
rref icp_ref vss 1e9
.ends kobring_cp
