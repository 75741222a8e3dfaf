leg_dec static code check

* decoder
xdut pre0 pre1 pre2 post0 post1 post2 post3 post4 post5 lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 pre_sel0
+ pre_sel1 pre_sel2 post_sel0 post_sel1 post_sel2 post_sel3 post_sel4 post_sel5 lvp_pu0 lvp_pu1
+ lvp_pu2 lvp_pu3 lvp_pu4 lvp_pd0 lvp_pd1 lvp_pd2 lvp_pd3 lvp_pd4 lvn_pu0 lvn_pu1 lvn_pu2 lvn_pu3
+ lvn_pu4 lvn_pd0 lvn_pd1 lvn_pd2 lvn_pd3 lvn_pd4 vdd vss leg_dec wire=0.15f

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* code inputs through 1k, as from a register output
vpre0 pre0_drive 0 dc 0
rpre0 pre0_drive pre0 {1k*rfactor}
vpre1 pre1_drive 0 dc 0
rpre1 pre1_drive pre1 {1k*rfactor}
vpre2 pre2_drive 0 dc 0
rpre2 pre2_drive pre2 {1k*rfactor}
vpost0 post0_drive 0 dc 0
rpost0 post0_drive post0 {1k*rfactor}
vpost1 post1_drive 0 dc 0
rpost1 post1_drive post1 {1k*rfactor}
vpost2 post2_drive 0 dc 0
rpost2 post2_drive post2 {1k*rfactor}
vpost3 post3_drive 0 dc 0
rpost3 post3_drive post3 {1k*rfactor}
vpost4 post4_drive 0 dc 0
rpost4 post4_drive post4 {1k*rfactor}
vpost5 post5_drive 0 dc 0
rpost5 post5_drive post5 {1k*rfactor}
vlvl0 lvl0_drive 0 dc 0
rlvl0 lvl0_drive lvl0 {1k*rfactor}
vlvl1 lvl1_drive 0 dc 0
rlvl1 lvl1_drive lvl1 {1k*rfactor}
vlvl2 lvl2_drive 0 dc 0
rlvl2 lvl2_drive lvl2 {1k*rfactor}
vlvl3 lvl3_drive 0 dc 0
rlvl3 lvl3_drive lvl3 {1k*rfactor}
vlvl4 lvl4_drive 0 dc 0
rlvl4 lvl4_drive lvl4 {1k*rfactor}
vlvl5 lvl5_drive 0 dc 0
rlvl5 lvl5_drive lvl5 {1k*rfactor}

* each select into two predrv inputs of about 2 fins
Nload_pre_sel0_n pre_sel0_load pre_sel0 vss vss nmos_rvt l=20n nfin=2
Nload_pre_sel0_p pre_sel0_load pre_sel0 vdd vdd pmos_rvt l=20n nfin=2
Nload_pre_sel1_n pre_sel1_load pre_sel1 vss vss nmos_rvt l=20n nfin=2
Nload_pre_sel1_p pre_sel1_load pre_sel1 vdd vdd pmos_rvt l=20n nfin=2
Nload_pre_sel2_n pre_sel2_load pre_sel2 vss vss nmos_rvt l=20n nfin=2
Nload_pre_sel2_p pre_sel2_load pre_sel2 vdd vdd pmos_rvt l=20n nfin=2
Nload_post_sel0_n post_sel0_load post_sel0 vss vss nmos_rvt l=20n nfin=2
Nload_post_sel0_p post_sel0_load post_sel0 vdd vdd pmos_rvt l=20n nfin=2
Nload_post_sel1_n post_sel1_load post_sel1 vss vss nmos_rvt l=20n nfin=2
Nload_post_sel1_p post_sel1_load post_sel1 vdd vdd pmos_rvt l=20n nfin=2
Nload_post_sel2_n post_sel2_load post_sel2 vss vss nmos_rvt l=20n nfin=2
Nload_post_sel2_p post_sel2_load post_sel2 vdd vdd pmos_rvt l=20n nfin=2
Nload_post_sel3_n post_sel3_load post_sel3 vss vss nmos_rvt l=20n nfin=2
Nload_post_sel3_p post_sel3_load post_sel3 vdd vdd pmos_rvt l=20n nfin=2
Nload_post_sel4_n post_sel4_load post_sel4 vss vss nmos_rvt l=20n nfin=2
Nload_post_sel4_p post_sel4_load post_sel4 vdd vdd pmos_rvt l=20n nfin=2
Nload_post_sel5_n post_sel5_load post_sel5 vss vss nmos_rvt l=20n nfin=2
Nload_post_sel5_p post_sel5_load post_sel5 vdd vdd pmos_rvt l=20n nfin=2
Nload_lvp_pu0_n lvp_pu0_load lvp_pu0 vss vss nmos_rvt l=20n nfin=2
Nload_lvp_pu0_p lvp_pu0_load lvp_pu0 vdd vdd pmos_rvt l=20n nfin=2
Nload_lvp_pu1_n lvp_pu1_load lvp_pu1 vss vss nmos_rvt l=20n nfin=2
Nload_lvp_pu1_p lvp_pu1_load lvp_pu1 vdd vdd pmos_rvt l=20n nfin=2
Nload_lvp_pu2_n lvp_pu2_load lvp_pu2 vss vss nmos_rvt l=20n nfin=2
Nload_lvp_pu2_p lvp_pu2_load lvp_pu2 vdd vdd pmos_rvt l=20n nfin=2
Nload_lvp_pu3_n lvp_pu3_load lvp_pu3 vss vss nmos_rvt l=20n nfin=2
Nload_lvp_pu3_p lvp_pu3_load lvp_pu3 vdd vdd pmos_rvt l=20n nfin=2
Nload_lvp_pu4_n lvp_pu4_load lvp_pu4 vss vss nmos_rvt l=20n nfin=2
Nload_lvp_pu4_p lvp_pu4_load lvp_pu4 vdd vdd pmos_rvt l=20n nfin=2
Nload_lvp_pd0_n lvp_pd0_load lvp_pd0 vss vss nmos_rvt l=20n nfin=2
Nload_lvp_pd0_p lvp_pd0_load lvp_pd0 vdd vdd pmos_rvt l=20n nfin=2
Nload_lvp_pd1_n lvp_pd1_load lvp_pd1 vss vss nmos_rvt l=20n nfin=2
Nload_lvp_pd1_p lvp_pd1_load lvp_pd1 vdd vdd pmos_rvt l=20n nfin=2
Nload_lvp_pd2_n lvp_pd2_load lvp_pd2 vss vss nmos_rvt l=20n nfin=2
Nload_lvp_pd2_p lvp_pd2_load lvp_pd2 vdd vdd pmos_rvt l=20n nfin=2
Nload_lvp_pd3_n lvp_pd3_load lvp_pd3 vss vss nmos_rvt l=20n nfin=2
Nload_lvp_pd3_p lvp_pd3_load lvp_pd3 vdd vdd pmos_rvt l=20n nfin=2
Nload_lvp_pd4_n lvp_pd4_load lvp_pd4 vss vss nmos_rvt l=20n nfin=2
Nload_lvp_pd4_p lvp_pd4_load lvp_pd4 vdd vdd pmos_rvt l=20n nfin=2
Nload_lvn_pu0_n lvn_pu0_load lvn_pu0 vss vss nmos_rvt l=20n nfin=2
Nload_lvn_pu0_p lvn_pu0_load lvn_pu0 vdd vdd pmos_rvt l=20n nfin=2
Nload_lvn_pu1_n lvn_pu1_load lvn_pu1 vss vss nmos_rvt l=20n nfin=2
Nload_lvn_pu1_p lvn_pu1_load lvn_pu1 vdd vdd pmos_rvt l=20n nfin=2
Nload_lvn_pu2_n lvn_pu2_load lvn_pu2 vss vss nmos_rvt l=20n nfin=2
Nload_lvn_pu2_p lvn_pu2_load lvn_pu2 vdd vdd pmos_rvt l=20n nfin=2
Nload_lvn_pu3_n lvn_pu3_load lvn_pu3 vss vss nmos_rvt l=20n nfin=2
Nload_lvn_pu3_p lvn_pu3_load lvn_pu3 vdd vdd pmos_rvt l=20n nfin=2
Nload_lvn_pu4_n lvn_pu4_load lvn_pu4 vss vss nmos_rvt l=20n nfin=2
Nload_lvn_pu4_p lvn_pu4_load lvn_pu4 vdd vdd pmos_rvt l=20n nfin=2
Nload_lvn_pd0_n lvn_pd0_load lvn_pd0 vss vss nmos_rvt l=20n nfin=2
Nload_lvn_pd0_p lvn_pd0_load lvn_pd0 vdd vdd pmos_rvt l=20n nfin=2
Nload_lvn_pd1_n lvn_pd1_load lvn_pd1 vss vss nmos_rvt l=20n nfin=2
Nload_lvn_pd1_p lvn_pd1_load lvn_pd1 vdd vdd pmos_rvt l=20n nfin=2
Nload_lvn_pd2_n lvn_pd2_load lvn_pd2 vss vss nmos_rvt l=20n nfin=2
Nload_lvn_pd2_p lvn_pd2_load lvn_pd2 vdd vdd pmos_rvt l=20n nfin=2
Nload_lvn_pd3_n lvn_pd3_load lvn_pd3 vss vss nmos_rvt l=20n nfin=2
Nload_lvn_pd3_p lvn_pd3_load lvn_pd3 vdd vdd pmos_rvt l=20n nfin=2
Nload_lvn_pd4_n lvn_pd4_load lvn_pd4 vss vss nmos_rvt l=20n nfin=2
Nload_lvn_pd4_p lvn_pd4_load lvn_pd4 vdd vdd pmos_rvt l=20n nfin=2

* The OSDI BSIM-CMG instances leave internal nodes without a DC path, and at
* -40 C the operating point fails even with gmin and source stepping. A 1 Gohm
* shunt on every node fixes that and moves no output by more than a few uV.
* Every point still ends in gmin stepping, so we skip the direct Newton try.
.options rshunt=1e9 noopiter

.control
set noaskquit
let supply = 0
let tolerance = 0
op
let supply = v(vdd)
let tolerance = 0.1*supply
destroy all

let errors = 0
let codes = 0
let compared = 0
let worst = 0
let code = 0

* Every post and level code once, with the pre code stepped by 3 and the
* level code by 37, so that no input bit follows another group's bit.
while code lt 64
  let pre = (3*code + 5) - 8*floor((3*code + 5)/8)
  let post = code
  let level = (37*code + 11) - 64*floor((37*code + 11)/64)

  * inputs
  let rest = pre
  foreach k 0 1 2
    let pre_bit$k = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let drive = pre_bit$k*supply
    alter vpre$k dc = $&drive
  end
  let rest = post
  foreach k 0 1 2 3 4 5
    let post_bit$k = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let drive = post_bit$k*supply
    alter vpost$k dc = $&drive
  end
  let rest = level
  foreach k 0 1 2 3 4 5
    let drive = (rest - 2*floor(rest/2))*supply
    let rest = floor(rest/2)
    alter vlvl$k dc = $&drive
  end

  * expected pre and post selects
  let want_pre_sel0 = pre_bit0*(1 - pre_bit1*pre_bit2)
  let want_pre_sel1 = pre_bit1
  let want_pre_sel2 = pre_bit2
  let saturated = post_bit4*post_bit5
  foreach k 0 1 2 3
    let want_post_sel$k = post_bit$k + saturated - post_bit$k*saturated
  end
  let want_post_sel4 = post_bit4 + post_bit5 - post_bit4*post_bit5
  let want_post_sel5 = post_bit5

  * expected level legs from the signed value
  let sign = floor(level/32)
  let magnitude = abs(level - 64*sign)
  if magnitude gt 31
    let magnitude = 31
  end
  let rest = magnitude
  foreach k 0 1 2 3 4
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let want_lvp_pu$k = bit*(1 - sign)
    let want_lvp_pd$k = bit*sign
    let want_lvn_pu$k = bit*sign
    let want_lvn_pd$k = bit*(1 - sign)
  end

  op
  foreach out pre_sel0 pre_sel1 pre_sel2 post_sel0 post_sel1 post_sel2 post_sel3 post_sel4 post_sel5 lvp_pu0 lvp_pu1 lvp_pu2 lvp_pu3 lvp_pu4 lvp_pd0 lvp_pd1 lvp_pd2 lvp_pd3 lvp_pd4 lvn_pu0 lvn_pu1 lvn_pu2 lvn_pu3 lvn_pu4 lvn_pd0 lvn_pd1 lvn_pd2 lvn_pd3 lvn_pd4
    let deviation = abs(v($out) - want_$out*supply)
    let compared = compared + (deviation ge 0)
    if deviation gt tolerance
      let errors = errors + 1
      echo wrong $out at pre $&pre post $&post level $&level: $&deviation V off
    end
    if deviation gt worst
      let worst = deviation
    end
  end
  destroy all
  let codes = codes + 1
  let code = code + 1
end

* an output that was never solved counts as wrong
let errors = errors + 29*codes - compared
let worst_mv = 1000*worst
echo leg_dec_errors = $&errors
echo leg_dec_codes = $&codes
echo leg_dec_outputs_checked = $&compared
echo leg_dec_worst_deviation_mv = $&worst_mv
.endc

.end
