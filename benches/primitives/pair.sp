* Drain capacitance balance of the pair test cells
* ============================================================================
* pair.sp  Capacitance of each drain of the pairs at 100 MHz
* ============================================================================
* Every pair is biased in saturation with both gates at one voltage. Each
* pair is placed twice, once driven at DA and once at DB, so that one AC run
* gives both drains. The capacitance is the imaginary part of the drain
* current over omega.

Vdd12 vdd12 0 {vdd}
Vdd25 vdd25 0 {vdd25}

* lv NMOS ABBA
Vna_g  gn 0 0.7
Vna_d  dna 0 dc 0.6 ac 1
Vna_q  qna 0 0.6
Xna    dna qna gn gn 0 0 kc_nmos_pair_abba
Vnb_d  dnb 0 dc 0.6 ac 1
Vnb_q  qnb 0 0.6
Xnb    qnb dnb gn gn 0 0 kc_nmos_pair_abba

* lv PMOS ABAB
Vpa_g  gp 0 0.5
Vpa_d  dpa 0 dc 0.6 ac 1
Vpa_q  qpa 0 0.6
Xpa    dpa qpa gp gp vdd12 vdd12 kc_pmos_pair_abab
Vpb_d  dpb 0 dc 0.6 ac 1
Vpb_q  qpb 0 0.6
Xpb    qpb dpb gp gp vdd12 vdd12 kc_pmos_pair_abab

* lv PMOS ABBA with its body on the source
Vta_d  dta 0 dc 0.6 ac 1
Vta_q  qta 0 0.6
Xta    dta qta gp gp vdd12 kc_pmos_pair_tied
Vtb_d  dtb 0 dc 0.6 ac 1
Vtb_q  qtb 0 0.6
Xtb    qtb dtb gp gp vdd12 kc_pmos_pair_tied

* hv NMOS ABBA
Vha_g  gh 0 1.0
Vha_d  dha 0 dc 1.2 ac 1
Vha_q  qha 0 1.2
Xha    dha qha gh gh 0 0 kc_hv_nmos_pair_abba
Vhb_d  dhb 0 dc 1.2 ac 1
Vhb_q  qhb 0 1.2
Xhb    qhb dhb gh gh 0 0 kc_hv_nmos_pair_abba

* hv PMOS ABAB
Vka_g  gk 0 1.4
Vka_d  dka 0 dc 1.2 ac 1
Vka_q  qka 0 1.2
Xka    dka qka gk gk vdd25 vdd25 kc_hv_pmos_pair_abab
Vkb_d  dkb 0 dc 1.2 ac 1
Vkb_q  qkb 0 1.2
Xkb    qkb dkb gk gk vdd25 vdd25 kc_hv_pmos_pair_abab

.control
ac lin 1 100meg 100meg
let w = 2 * pi * 100e6
let na = -imag(i(vna_d)) / w * 1e15
let nb = -imag(i(vnb_d)) / w * 1e15
let pa = -imag(i(vpa_d)) / w * 1e15
let pb = -imag(i(vpb_d)) / w * 1e15
let ta = -imag(i(vta_d)) / w * 1e15
let tb = -imag(i(vtb_d)) / w * 1e15
let ha = -imag(i(vha_d)) / w * 1e15
let hb = -imag(i(vhb_d)) / w * 1e15
let ka = -imag(i(vka_d)) / w * 1e15
let kb = -imag(i(vkb_d)) / w * 1e15
let nmos_da_ff = real(na)
let nmos_db_ff = real(nb)
let pmos_da_ff = real(pa)
let pmos_db_ff = real(pb)
let tied_da_ff = real(ta)
let tied_db_ff = real(tb)
let hv_nmos_da_ff = real(ha)
let hv_nmos_db_ff = real(hb)
let hv_pmos_da_ff = real(ka)
let hv_pmos_db_ff = real(kb)
let nmos_imbalance_pct = 200 * (nmos_da_ff - nmos_db_ff) / (nmos_da_ff + nmos_db_ff)
let pmos_imbalance_pct = 200 * (pmos_da_ff - pmos_db_ff) / (pmos_da_ff + pmos_db_ff)
let tied_imbalance_pct = 200 * (tied_da_ff - tied_db_ff) / (tied_da_ff + tied_db_ff)
let hv_nmos_imbalance_pct = 200 * (hv_nmos_da_ff - hv_nmos_db_ff) / (hv_nmos_da_ff + hv_nmos_db_ff)
let hv_pmos_imbalance_pct = 200 * (hv_pmos_da_ff - hv_pmos_db_ff) / (hv_pmos_da_ff + hv_pmos_db_ff)
print nmos_da_ff nmos_db_ff pmos_da_ff pmos_db_ff tied_da_ff tied_db_ff
print hv_nmos_da_ff hv_nmos_db_ff hv_pmos_da_ff hv_pmos_db_ff
print nmos_imbalance_pct pmos_imbalance_pct tied_imbalance_pct
print hv_nmos_imbalance_pct hv_pmos_imbalance_pct
.endc
.end
