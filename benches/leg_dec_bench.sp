leg_dec code check, every code and every mode

* decoder, one leg_dec as each side has
xdec pre0 pre1 pre2 post0 post1 post2 post3 post4 post5 zqpu0 zqpu1 zqpu2 zqpu3 zqpu4 zqpu5 zqpu6
+ zqpd0 zqpd1 zqpd2 zqpd3 zqpd4 zqpd5 zqpd6 mode0 mode1 pre_sel0 pre_sel1 pre_sel2 pre_sel0_b
+ pre_sel1_b pre_sel2_b post_sel0 post_sel1 post_sel2 post_sel3 post_sel4 post_sel5 post_sel0_b
+ post_sel1_b post_sel2_b post_sel3_b post_sel4_b post_sel5_b ffe_en_pu ffe_en_pd_b big_en_pu
+ big_en_pd_b frc_pu_b frc_pd zq_en_pu0 zq_en_pu1 zq_en_pu2 zq_en_pu3 zq_en_pu4 zq_en_pu5 zq_en_pu6
+ zq_en_pd0_b zq_en_pd1_b zq_en_pd2_b zq_en_pd3_b zq_en_pd4_b zq_en_pd5_b zq_en_pd6_b vdd vss
+ leg_dec

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* Code inputs through 1k, as from a register output. The control block below
* writes each source's waveform before the run.
vpre0 pre0_drive 0 pwl(0 0)
rpre0 pre0_drive pre0 {1k*rfactor}
vpre1 pre1_drive 0 pwl(0 0)
rpre1 pre1_drive pre1 {1k*rfactor}
vpre2 pre2_drive 0 pwl(0 0)
rpre2 pre2_drive pre2 {1k*rfactor}
vpost0 post0_drive 0 pwl(0 0)
rpost0 post0_drive post0 {1k*rfactor}
vpost1 post1_drive 0 pwl(0 0)
rpost1 post1_drive post1 {1k*rfactor}
vpost2 post2_drive 0 pwl(0 0)
rpost2 post2_drive post2 {1k*rfactor}
vpost3 post3_drive 0 pwl(0 0)
rpost3 post3_drive post3 {1k*rfactor}
vpost4 post4_drive 0 pwl(0 0)
rpost4 post4_drive post4 {1k*rfactor}
vpost5 post5_drive 0 pwl(0 0)
rpost5 post5_drive post5 {1k*rfactor}
vzqpu0 zqpu0_drive 0 pwl(0 0)
rzqpu0 zqpu0_drive zqpu0 {1k*rfactor}
vzqpu1 zqpu1_drive 0 pwl(0 0)
rzqpu1 zqpu1_drive zqpu1 {1k*rfactor}
vzqpu2 zqpu2_drive 0 pwl(0 0)
rzqpu2 zqpu2_drive zqpu2 {1k*rfactor}
vzqpu3 zqpu3_drive 0 pwl(0 0)
rzqpu3 zqpu3_drive zqpu3 {1k*rfactor}
vzqpu4 zqpu4_drive 0 pwl(0 0)
rzqpu4 zqpu4_drive zqpu4 {1k*rfactor}
vzqpu5 zqpu5_drive 0 pwl(0 0)
rzqpu5 zqpu5_drive zqpu5 {1k*rfactor}
vzqpu6 zqpu6_drive 0 pwl(0 0)
rzqpu6 zqpu6_drive zqpu6 {1k*rfactor}
vzqpd0 zqpd0_drive 0 pwl(0 0)
rzqpd0 zqpd0_drive zqpd0 {1k*rfactor}
vzqpd1 zqpd1_drive 0 pwl(0 0)
rzqpd1 zqpd1_drive zqpd1 {1k*rfactor}
vzqpd2 zqpd2_drive 0 pwl(0 0)
rzqpd2 zqpd2_drive zqpd2 {1k*rfactor}
vzqpd3 zqpd3_drive 0 pwl(0 0)
rzqpd3 zqpd3_drive zqpd3 {1k*rfactor}
vzqpd4 zqpd4_drive 0 pwl(0 0)
rzqpd4 zqpd4_drive zqpd4 {1k*rfactor}
vzqpd5 zqpd5_drive 0 pwl(0 0)
rzqpd5 zqpd5_drive zqpd5 {1k*rfactor}
vzqpd6 zqpd6_drive 0 pwl(0 0)
rzqpd6 zqpd6_drive zqpd6 {1k*rfactor}
vmode0 mode0_drive 0 pwl(0 0)
rmode0 mode0_drive mode0 {1k*rfactor}
vmode1 mode1_drive 0 pwl(0 0)
rmode1 mode1_drive mode1 {1k*rfactor}

* Every output into the predrv gates that it drives in tx_driver, with their
* fins each way. The load devices have source and drain on their rail, because
* a load inverter with a floating output stops the step control.
.subckt predrv_input in vdd vss n=1 p=1
Nn vss in vss vss nmos_rvt l=20n nfin={n}
Np vdd in vdd vdd pmos_rvt l=20n nfin={p}
.ends predrv_input
xload_pre_sel0 pre_sel0 vdd vss predrv_input n=3 p=3
xload_pre_sel1 pre_sel1 vdd vss predrv_input n=6 p=6
xload_pre_sel2 pre_sel2 vdd vss predrv_input n=12 p=12
xload_pre_sel0_b pre_sel0_b vdd vss predrv_input n=3 p=3
xload_pre_sel1_b pre_sel1_b vdd vss predrv_input n=6 p=6
xload_pre_sel2_b pre_sel2_b vdd vss predrv_input n=12 p=12
xload_post_sel0 post_sel0 vdd vss predrv_input n=3 p=3
xload_post_sel1 post_sel1 vdd vss predrv_input n=6 p=6
xload_post_sel2 post_sel2 vdd vss predrv_input n=12 p=12
xload_post_sel3 post_sel3 vdd vss predrv_input n=24 p=24
xload_post_sel4 post_sel4 vdd vss predrv_input n=48 p=48
xload_post_sel5 post_sel5 vdd vss predrv_input n=48 p=48
xload_post_sel0_b post_sel0_b vdd vss predrv_input n=3 p=3
xload_post_sel1_b post_sel1_b vdd vss predrv_input n=6 p=6
xload_post_sel2_b post_sel2_b vdd vss predrv_input n=12 p=12
xload_post_sel3_b post_sel3_b vdd vss predrv_input n=24 p=24
xload_post_sel4_b post_sel4_b vdd vss predrv_input n=48 p=48
xload_post_sel5_b post_sel5_b vdd vss predrv_input n=48 p=48
xload_ffe_en_pu ffe_en_pu vdd vss predrv_input n=128 p=32
xload_ffe_en_pd_b ffe_en_pd_b vdd vss predrv_input n=32 p=128
xload_big_en_pu big_en_pu vdd vss predrv_input n=128 p=32
xload_big_en_pd_b big_en_pd_b vdd vss predrv_input n=32 p=128
xload_frc_pu_b frc_pu_b vdd vss predrv_input n=536 p=268
xload_frc_pd frc_pd vdd vss predrv_input n=268 p=536
xload_zq_en_pu0 zq_en_pu0 vdd vss predrv_input n=4 p=1
xload_zq_en_pu1 zq_en_pu1 vdd vss predrv_input n=4 p=1
xload_zq_en_pu2 zq_en_pu2 vdd vss predrv_input n=8 p=2
xload_zq_en_pu3 zq_en_pu3 vdd vss predrv_input n=16 p=4
xload_zq_en_pu4 zq_en_pu4 vdd vss predrv_input n=32 p=8
xload_zq_en_pu5 zq_en_pu5 vdd vss predrv_input n=64 p=16
xload_zq_en_pu6 zq_en_pu6 vdd vss predrv_input n=128 p=32
xload_zq_en_pd0_b zq_en_pd0_b vdd vss predrv_input n=1 p=4
xload_zq_en_pd1_b zq_en_pd1_b vdd vss predrv_input n=1 p=4
xload_zq_en_pd2_b zq_en_pd2_b vdd vss predrv_input n=2 p=8
xload_zq_en_pd3_b zq_en_pd3_b vdd vss predrv_input n=4 p=16
xload_zq_en_pd4_b zq_en_pd4_b vdd vss predrv_input n=8 p=32
xload_zq_en_pd5_b zq_en_pd5_b vdd vss predrv_input n=16 p=64
xload_zq_en_pd6_b zq_en_pd6_b vdd vss predrv_input n=32 p=128

* select decoupling, csel a unit of the leg as in tx_driver
.param csel=2f
cdec_pre_sel0 pre_sel0 vss {csel*1*cfactor}
cdec_pre_sel0_b pre_sel0_b vss {csel*1*cfactor}
cdec_pre_sel1 pre_sel1 vss {csel*2*cfactor}
cdec_pre_sel1_b pre_sel1_b vss {csel*2*cfactor}
cdec_pre_sel2 pre_sel2 vss {csel*4*cfactor}
cdec_pre_sel2_b pre_sel2_b vss {csel*4*cfactor}
cdec_post_sel0 post_sel0 vss {csel*1*cfactor}
cdec_post_sel0_b post_sel0_b vss {csel*1*cfactor}
cdec_post_sel1 post_sel1 vss {csel*2*cfactor}
cdec_post_sel1_b post_sel1_b vss {csel*2*cfactor}
cdec_post_sel2 post_sel2 vss {csel*4*cfactor}
cdec_post_sel2_b post_sel2_b vss {csel*4*cfactor}
cdec_post_sel3 post_sel3 vss {csel*8*cfactor}
cdec_post_sel3_b post_sel3_b vss {csel*8*cfactor}
cdec_post_sel4 post_sel4 vss {csel*16*cfactor}
cdec_post_sel4_b post_sel4_b vss {csel*16*cfactor}
cdec_post_sel5 post_sel5 vss {csel*16*cfactor}
cdec_post_sel5_b post_sel5_b vss {csel*16*cfactor}

* The OSDI BSIM-CMG instances leave inner nodes without a DC path, and at
* -40 C the operating point fails even with gmin and source stepping. A 1 Gohm
* shunt on every node fixes that and moves no output by more than a few uV.
* The point still ends in gmin stepping, so we skip the direct Newton try.
.options rshunt=1e9 noopiter

* The default chgtol of 10 fC is more than a decoder node ever holds, so the
* truncation error sets no step there. Above a 4 ps step the step control then
* stopped soon after a mode change, the step cut to 1e-23 s. With 0.1 fC it
* converges at a 20 ps largest step. 50 ps ran at every corner but stopped at
* ff_m40 once the force loads changed, so we keep 20 ps.
.options chgtol=1e-16

.control
set noaskquit

* One code set a slot, changing 20 ps into the slot and read at its end. The
* 128 slots apply every zq_pu and zq_pd code, every post code twice and every
* pre code 16 times, with mode s mod 4 in slot s. The codes are shuffled so
* that no two input bits carry the same waveform, and a swapped pair of inputs
* shows as wrong outputs. benches/level_dec_bench.sp checks level_dec in the
* same way, in 250 ps slots.
*
* The slot is 1.25 ns because the decoupled selects are slow. post_sel4_b, the
* slowest, needs 954 ps from the code edge to come within 10% of VDD at ss_105
* (834 ps at ss_m40), and the slot leaves it 1230 ps.
let slots = 128
let slot = 1250p
let change = 20p
let edge = 20p
define wrap(x, m) x - m*floor(x/m)
define bit(x, b) wrap(floor(x/2^b), 2)
define mode_code(s) wrap(s, 4)
define post_code(s) wrap(floor(s/4) + 53 + 16*wrap(s, 4), 64)
define pre_code(s) wrap(37*floor(s/8) + 6 + wrap(s, 8), 8)
define zqpu_code(s) wrap(11*floor(s/2) + 17 + 64*wrap(s, 2), 128)
define zqpd_code(s) wrap(59*floor(s/8) + 32 + 16*wrap(s, 8), 128)

* stimulus: (time, value) pairs, two for each slot
* Note that "alter @v$b[pwl]" would read $b[pwl] as an indexed variable.
let supply = @vsupply[dc]
let index = vector(4*slots)
let s = floor(index/4)
let r = index - 4*s
let before = s - 1 + (s eq 0)
let at = s*slot + change + edge*(r ge 2)
let is_time = (r eq 0) + (r eq 2)
let is_new = r eq 3
foreach b 0 1 2
  let now = bit(pre_code(s), $b)
  let was = bit(pre_code(before), $b)
  let points = is_time*at + (1 - is_time)*supply*(is_new*now + (1 - is_new)*was)
  alter vpre$b pwl = [ $&points ]
end
foreach b 0 1 2 3 4 5
  let now = bit(post_code(s), $b)
  let was = bit(post_code(before), $b)
  let points = is_time*at + (1 - is_time)*supply*(is_new*now + (1 - is_new)*was)
  alter vpost$b pwl = [ $&points ]
end
foreach b 0 1 2 3 4 5 6
  let now = bit(zqpu_code(s), $b)
  let was = bit(zqpu_code(before), $b)
  let points = is_time*at + (1 - is_time)*supply*(is_new*now + (1 - is_new)*was)
  alter vzqpu$b pwl = [ $&points ]
  let now = bit(zqpd_code(s), $b)
  let was = bit(zqpd_code(before), $b)
  let points = is_time*at + (1 - is_time)*supply*(is_new*now + (1 - is_new)*was)
  alter vzqpd$b pwl = [ $&points ]
end
foreach b 0 1
  let now = bit(mode_code(s), $b)
  let was = bit(mode_code(before), $b)
  let points = is_time*at + (1 - is_time)*supply*(is_new*now + (1 - is_new)*was)
  alter vmode$b pwl = [ $&points ]
end

let stop = slots*slot
tran $&slot $&stop 0 20p
linearize

* expected outputs of each slot, from the code values
let n = vector(slots)
let mode = mode_code(n)
let forced = mode gt 0
let pull_down_mode = mode eq 3
let pull_up_mode = mode eq 2
let pre = pre_code(n)
let post = post_code(n)
let zqpu = zqpu_code(n)
let zqpd = zqpd_code(n)
let saturated = bit(post, 4)*bit(post, 5)
let want_frc_pu_b = 1 - forced
let want_frc_pd = forced
let want_ffe_en_pu = 1 - pull_down_mode
let want_ffe_en_pd_b = (mode eq 1) + pull_up_mode
let want_big_en_pu = (mode eq 0) + pull_up_mode
let want_big_en_pd_b = pull_up_mode
let want_pre_sel0 = bit(pre, 0)*(1 - bit(pre, 1)*bit(pre, 2))
let want_pre_sel1 = bit(pre, 1)
let want_pre_sel2 = bit(pre, 2)
let want_post_sel0 = bit(post, 0) + saturated - bit(post, 0)*saturated
let want_post_sel1 = bit(post, 1) + saturated - bit(post, 1)*saturated
let want_post_sel2 = bit(post, 2) + saturated - bit(post, 2)*saturated
let want_post_sel3 = bit(post, 3) + saturated - bit(post, 3)*saturated
let want_post_sel4 = bit(post, 4) + bit(post, 5) - saturated
let want_post_sel5 = bit(post, 5)
let want_pre_sel0_b = 1 - want_pre_sel0
let want_pre_sel1_b = 1 - want_pre_sel1
let want_pre_sel2_b = 1 - want_pre_sel2
let want_post_sel0_b = 1 - want_post_sel0
let want_post_sel1_b = 1 - want_post_sel1
let want_post_sel2_b = 1 - want_post_sel2
let want_post_sel3_b = 1 - want_post_sel3
let want_post_sel4_b = 1 - want_post_sel4
let want_post_sel5_b = 1 - want_post_sel5
let want_zq_en_pu0 = bit(zqpu, 0)*(1 - pull_down_mode)
let want_zq_en_pd0_b = 1 - bit(zqpd, 0)*(1 - pull_up_mode)
let want_zq_en_pu1 = bit(zqpu, 1)*(1 - pull_down_mode)
let want_zq_en_pd1_b = 1 - bit(zqpd, 1)*(1 - pull_up_mode)
let want_zq_en_pu2 = bit(zqpu, 2)*(1 - pull_down_mode)
let want_zq_en_pd2_b = 1 - bit(zqpd, 2)*(1 - pull_up_mode)
let want_zq_en_pu3 = bit(zqpu, 3)*(1 - pull_down_mode)
let want_zq_en_pd3_b = 1 - bit(zqpd, 3)*(1 - pull_up_mode)
let want_zq_en_pu4 = bit(zqpu, 4)*(1 - pull_down_mode)
let want_zq_en_pd4_b = 1 - bit(zqpd, 4)*(1 - pull_up_mode)
let want_zq_en_pu5 = bit(zqpu, 5)*(1 - pull_down_mode)
let want_zq_en_pd5_b = 1 - bit(zqpd, 5)*(1 - pull_up_mode)
let want_zq_en_pu6 = bit(zqpu, 6)*(1 - pull_down_mode)
let want_zq_en_pd6_b = 1 - bit(zqpd, 6)*(1 - pull_up_mode)

* compare the end of every slot with the expected rail
let tolerance = 0.1*supply
let errors = 0
let compared = 0
let worst = 0
let outputs = 0
foreach name pre_sel0 pre_sel1 pre_sel2 pre_sel0_b pre_sel1_b pre_sel2_b post_sel0 post_sel1 post_sel2 post_sel3 post_sel4 post_sel5 post_sel0_b post_sel1_b post_sel2_b post_sel3_b post_sel4_b post_sel5_b ffe_en_pu ffe_en_pd_b big_en_pu big_en_pd_b frc_pu_b frc_pd zq_en_pu0 zq_en_pu1 zq_en_pu2 zq_en_pu3 zq_en_pu4 zq_en_pu5 zq_en_pu6 zq_en_pd0_b zq_en_pd1_b zq_en_pd2_b zq_en_pd3_b zq_en_pd4_b zq_en_pd5_b zq_en_pd6_b
  let outputs = outputs + 1
  if length(v($name)) gt slots
    let deviation = abs(v($name)[1,$&slots] - want_$name*supply)
    let wrong = mean(deviation gt tolerance)*slots
    let errors = errors + wrong
    let compared = compared + slots
    if wrong gt 0
      echo wrong $name in $&wrong slots
    end
    if vecmax(deviation) gt worst
      let worst = vecmax(deviation)
      set worst_name = $name
    end
  end
end

* a slot that was never solved counts as wrong
let errors = errors + outputs*slots - compared
let worst_mv = 1000*worst
let settle_ps = 1e12*(slot - change)
echo worst deviation on $worst_name
echo leg_dec_errors = $&errors
echo leg_dec_codes = $&slots
echo leg_dec_outputs_checked = $&compared
echo leg_dec_worst_deviation_mv = $&worst_mv
echo leg_dec_settle_allowed_ps = $&settle_ps
quit
.endc

.end
