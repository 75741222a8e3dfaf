level_dec code check, every level code in two modes

* decoder, the level_dec of both sides
xlevel lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 mode0 mode1 lv_en_pu0_p lv_en_pu1_p lv_en_pu2_p lv_en_pu3_p
+ lv_en_pu4_p lv_en_pd0_b_p lv_en_pd1_b_p lv_en_pd2_b_p lv_en_pd3_b_p lv_en_pd4_b_p lv_en_pu0_n
+ lv_en_pu1_n lv_en_pu2_n lv_en_pu3_n lv_en_pu4_n lv_en_pd0_b_n lv_en_pd1_b_n lv_en_pd2_b_n
+ lv_en_pd3_b_n lv_en_pd4_b_n vdd vss level_dec

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* Code inputs through 1k, as from a register output. The control block below
* writes each source's waveform before the run.
vlvl0 lvl0_drive 0 pwl(0 0)
rlvl0 lvl0_drive lvl0 {1k*rfactor}
vlvl1 lvl1_drive 0 pwl(0 0)
rlvl1 lvl1_drive lvl1 {1k*rfactor}
vlvl2 lvl2_drive 0 pwl(0 0)
rlvl2 lvl2_drive lvl2 {1k*rfactor}
vlvl3 lvl3_drive 0 pwl(0 0)
rlvl3 lvl3_drive lvl3 {1k*rfactor}
vlvl4 lvl4_drive 0 pwl(0 0)
rlvl4 lvl4_drive lvl4 {1k*rfactor}
vlvl5 lvl5_drive 0 pwl(0 0)
rlvl5 lvl5_drive lvl5 {1k*rfactor}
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
xload_lv_en_pu0_p lv_en_pu0_p vdd vss predrv_input n=4 p=1
xload_lv_en_pu1_p lv_en_pu1_p vdd vss predrv_input n=4 p=1
xload_lv_en_pu2_p lv_en_pu2_p vdd vss predrv_input n=4 p=1
xload_lv_en_pu3_p lv_en_pu3_p vdd vss predrv_input n=4 p=1
xload_lv_en_pu4_p lv_en_pu4_p vdd vss predrv_input n=8 p=2
xload_lv_en_pd0_b_p lv_en_pd0_b_p vdd vss predrv_input n=1 p=4
xload_lv_en_pd1_b_p lv_en_pd1_b_p vdd vss predrv_input n=1 p=4
xload_lv_en_pd2_b_p lv_en_pd2_b_p vdd vss predrv_input n=1 p=4
xload_lv_en_pd3_b_p lv_en_pd3_b_p vdd vss predrv_input n=1 p=4
xload_lv_en_pd4_b_p lv_en_pd4_b_p vdd vss predrv_input n=2 p=8
xload_lv_en_pu0_n lv_en_pu0_n vdd vss predrv_input n=4 p=1
xload_lv_en_pu1_n lv_en_pu1_n vdd vss predrv_input n=4 p=1
xload_lv_en_pu2_n lv_en_pu2_n vdd vss predrv_input n=4 p=1
xload_lv_en_pu3_n lv_en_pu3_n vdd vss predrv_input n=4 p=1
xload_lv_en_pu4_n lv_en_pu4_n vdd vss predrv_input n=8 p=2
xload_lv_en_pd0_b_n lv_en_pd0_b_n vdd vss predrv_input n=1 p=4
xload_lv_en_pd1_b_n lv_en_pd1_b_n vdd vss predrv_input n=1 p=4
xload_lv_en_pd2_b_n lv_en_pd2_b_n vdd vss predrv_input n=1 p=4
xload_lv_en_pd3_b_n lv_en_pd3_b_n vdd vss predrv_input n=1 p=4
xload_lv_en_pd4_b_n lv_en_pd4_b_n vdd vss predrv_input n=2 p=8

* The OSDI BSIM-CMG instances leave inner nodes without a DC path, and at
* -40 C the operating point fails even with gmin and source stepping. A 1 Gohm
* shunt on every node fixes that and moves no output by more than a few uV.
* The point still ends in gmin stepping, so we skip the direct Newton try.
.options rshunt=1e9 noopiter

.control
set noaskquit

* One code set a slot, changing 20 ps into the slot and read at its end, as
* in benches/leg_dec_bench.sp. The 128 slots apply every level code twice, with
* mode s mod 4 in slot s, so each level code meets two modes. The codes are
* shuffled so that no two input bits carry the same waveform, and a swapped
* pair of inputs shows as wrong outputs.
let slots = 128
let slot = 250p
let change = 20p
let edge = 20p
define wrap(x, m) x - m*floor(x/m)
define bit(x, b) wrap(floor(x/2^b), 2)
define mode_code(s) wrap(s, 4)
define level_code(s) wrap(floor(s/8) + 47 + 8*wrap(s, 8), 64)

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
foreach b 0 1 2 3 4 5
  let now = bit(level_code(s), $b)
  let was = bit(level_code(before), $b)
  let points = is_time*at + (1 - is_time)*supply*(is_new*now + (1 - is_new)*was)
  alter vlvl$b pwl = [ $&points ]
end
foreach b 0 1
  let now = bit(mode_code(s), $b)
  let was = bit(mode_code(before), $b)
  let points = is_time*at + (1 - is_time)*supply*(is_new*now + (1 - is_new)*was)
  alter vmode$b pwl = [ $&points ]
end

* A largest step of 4 ps. With 10 ps the step control stops soon after a mode
* change, the step cut to 1e-23 s.
let stop = slots*slot
tran $&slot $&stop 0 4p
linearize

* expected outputs of each slot, from the code values
let n = vector(slots)
let mode = mode_code(n)
let pull_down_mode = mode eq 3
let pull_up_mode = mode eq 2
let level = level_code(n)
let sign = level ge 32
let magnitude = 64 - level
let magnitude = magnitude - (magnitude gt 31)*(magnitude - 31)
let positive = bit(level, 0)*(1 - sign)
let negative = bit(magnitude, 0)*sign
let want_lv_en_pu0_p = positive*(1 - pull_down_mode)
let want_lv_en_pd0_b_p = 1 - negative*(1 - pull_up_mode)
let want_lv_en_pu0_n = negative*(1 - pull_down_mode)
let want_lv_en_pd0_b_n = 1 - positive*(1 - pull_up_mode)
let positive = bit(level, 1)*(1 - sign)
let negative = bit(magnitude, 1)*sign
let want_lv_en_pu1_p = positive*(1 - pull_down_mode)
let want_lv_en_pd1_b_p = 1 - negative*(1 - pull_up_mode)
let want_lv_en_pu1_n = negative*(1 - pull_down_mode)
let want_lv_en_pd1_b_n = 1 - positive*(1 - pull_up_mode)
let positive = bit(level, 2)*(1 - sign)
let negative = bit(magnitude, 2)*sign
let want_lv_en_pu2_p = positive*(1 - pull_down_mode)
let want_lv_en_pd2_b_p = 1 - negative*(1 - pull_up_mode)
let want_lv_en_pu2_n = negative*(1 - pull_down_mode)
let want_lv_en_pd2_b_n = 1 - positive*(1 - pull_up_mode)
let positive = bit(level, 3)*(1 - sign)
let negative = bit(magnitude, 3)*sign
let want_lv_en_pu3_p = positive*(1 - pull_down_mode)
let want_lv_en_pd3_b_p = 1 - negative*(1 - pull_up_mode)
let want_lv_en_pu3_n = negative*(1 - pull_down_mode)
let want_lv_en_pd3_b_n = 1 - positive*(1 - pull_up_mode)
let positive = bit(level, 4)*(1 - sign)
let negative = bit(magnitude, 4)*sign
let want_lv_en_pu4_p = positive*(1 - pull_down_mode)
let want_lv_en_pd4_b_p = 1 - negative*(1 - pull_up_mode)
let want_lv_en_pu4_n = negative*(1 - pull_down_mode)
let want_lv_en_pd4_b_n = 1 - positive*(1 - pull_up_mode)

* compare the end of every slot with the expected rail
let tolerance = 0.1*supply
let errors = 0
let compared = 0
let worst = 0
let outputs = 0
foreach name lv_en_pu0_p lv_en_pu1_p lv_en_pu2_p lv_en_pu3_p lv_en_pu4_p lv_en_pd0_b_p lv_en_pd1_b_p lv_en_pd2_b_p lv_en_pd3_b_p lv_en_pd4_b_p lv_en_pu0_n lv_en_pu1_n lv_en_pu2_n lv_en_pu3_n lv_en_pu4_n lv_en_pd0_b_n lv_en_pd1_b_n lv_en_pd2_b_n lv_en_pd3_b_n lv_en_pd4_b_n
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
echo worst deviation on $worst_name
echo level_dec_errors = $&errors
echo level_dec_codes = $&slots
echo level_dec_outputs_checked = $&compared
echo level_dec_worst_deviation_mv = $&worst_mv
quit
.endc

.end
