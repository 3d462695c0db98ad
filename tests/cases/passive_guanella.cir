Guanella balun checks
.include ../../models/guanella.spice
.options num_threads=1

* balanced side impedance, 50 ohm on unbal
xz bp_z bn_z 0 u_z 0 0 guanella
rl_z u_z 0 50
iz bn_z bp_z dc 0 ac 1

* 200 ohm differential source into 50 ohm
xt bp_t bn_t 0 u_t 0 0 guanella
rl_t u_t 0 50
vs_t s_t bn_t dc 0 ac 1
rs_t s_t bp_t 200

* unbalanced side impedance, 200 ohm across bal
xu bp_u bn_u 0 u_u 0 0 guanella
rl_u bp_u bn_u 200
iu 0 u_u dc 0 ac 1

* common mode at the balanced side, bal_p and bal_n tied
xc c_c c_c 0 u_c 0 0 guanella
rl_c u_c 0 50
ic 0 c_c dc 0 ac 1

* balance, 100 ohm from each balanced end to ground
xb bp_b bn_b 0 u_b 0 0 guanella
rp_b bp_b 0 100
rn_b bn_b 0 100
vs_b s_b 0 dc 0 ac 1
rs_b s_b u_b 50

* Tie the floating line tests to ground through 1 Gohm each, because the
* line conductors have no DC path to ring.

* odd mode of one line, far end shorted or open
xls a_ls a_ls_far b_ls a_ls_far 0 guanella_line
ils b_ls a_ls dc 0 ac 1
rls_a a_ls 0 1e9
rls_b b_ls 0 1e9
xlo a_lo a_lo_far b_lo b_lo_far 0 guanella_line
ilo b_lo a_lo dc 0 ac 1
rlo_a a_lo 0 1e9
rlo_b b_lo 0 1e9

* even mode of one line, conductors tied
xes e_s 0 e_s 0 0 guanella_line
ies 0 e_s dc 0 ac 1
xeo e_o e_o_far e_o e_o_far 0 guanella_line
ieo 0 e_o dc 0 ac 1
reo e_o 0 1e9

* DC resistance matrix, unbal_ret grounded and 1 A into one terminal
xd1 bp_1 bn_1 ct_1 u_1 0 ring_1 guanella
id1 0 bp_1 dc 1
rr1 ring_1 0 1e9
xd2 bp_2 bn_2 ct_2 u_2 0 ring_2 guanella
id2 0 bn_2 dc 1
rr2 ring_2 0 1e9
xd3 bp_3 bn_3 ct_3 u_3 0 ring_3 guanella
id3 0 ct_3 dc 1
rr3 ring_3 0 1e9
xd4 bp_4 bn_4 ct_4 u_4 0 ring_4 guanella
id4 0 u_4 dc 1
rr4 ring_4 0 1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let d1_bp = v(bp_1)
let d1_bn = v(bn_1)
let d1_ct = v(ct_1)
let d1_u = v(u_1)
let d2_bp = v(bp_2)
let d2_bn = v(bn_2)
let d2_ct = v(ct_2)
let d2_u = v(u_2)
let d3_bp = v(bp_3)
let d3_bn = v(bn_3)
let d3_ct = v(ct_3)
let d3_u = v(u_3)
let d4_bp = v(bp_4)
let d4_bn = v(bn_4)
let d4_ct = v(ct_4)
let d4_u = v(u_4)
wrdata passive_guanella_dc.dat d1_bp d1_bn d1_ct d1_u d2_bp d2_bn d2_ct d2_u d3_bp d3_bn d3_ct d3_u d4_bp d4_bn d4_ct d4_u

ac lin 81 10e9 50e9
let zdiff = v(bp_z) - v(bn_z)
let zd_re = real(zdiff)
let zd_im = imag(zdiff)
let cm_re = real((v(bp_z) + v(bn_z))/2)
let cm_im = imag((v(bp_z) + v(bn_z))/2)
let vt_re = real(v(u_t))
let vt_im = imag(v(u_t))
let zc_re = real(v(c_c))
let zc_im = imag(v(c_c))
let zu_re = real(v(u_u))
let zu_im = imag(v(u_u))
let bp_re = real(v(bp_b))
let bp_im = imag(v(bp_b))
let bn_re = real(v(bn_b))
let bn_im = imag(v(bn_b))
let ls_re = real(v(a_ls) - v(b_ls))
let ls_im = imag(v(a_ls) - v(b_ls))
let lo_re = real(v(a_lo) - v(b_lo))
let lo_im = imag(v(a_lo) - v(b_lo))
let es_re = real(v(e_s))
let es_im = imag(v(e_s))
let eo_re = real(v(e_o))
let eo_im = imag(v(e_o))
wrdata passive_guanella_ac.dat zd_re zd_im cm_re cm_im vt_re vt_im zc_re zc_im zu_re zu_im bp_re bp_im bn_re bn_im ls_re ls_im lo_re lo_im es_re es_im eo_re eo_im
.endc
.end
