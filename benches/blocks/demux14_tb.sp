* demux14 testbench: bad zone of the data change against clk_fix for both edges, and power
.param tper=1.6n t0=1n ts=1.625n

* SUPPLIES
* Each demux has its own supply so that its power can be read alone.
vsup_rise vdd_rise 0 {vdd}
vsup_fall vdd_fall 0 {vdd}
vsup_aux vdd_aux 0 {vdd}
vss vss 0 0

.subckt tb_inv a y vdd vss wn=0.5 wp=1
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tb_inv

* FIXED CLOCK AND DIVIDER
vfix fix_src 0 pulse(0 {vdd} 0.3n 40p 40p {tper/2-40p} {tper})
Xfix1 fix_src fix_b vdd_aux vss tb_inv wn=1 wp=2
Xfix2 fix_b clk_fix vdd_aux vss tb_inv wn=2 wp=4
cw_clk_fix clk_fix 0 20f
Xdivider clk_fix clk2 clk4 clk_word vdd_aux vss clk_div

* DIVIDER LOADS
* clk4 (clk_sym) and clk_word also reach the logic.
Xload4 clk4 load4 vdd_aux vss tb_inv wn=0.5 wp=1
Xloadw clk_word loadw vdd_aux vss tb_inv wn=0.5 wp=1
cw_clk2 clk2 0 20f
cw_clk4 clk4 0 30f
cw_clk_word clk_word 0 30f

* SLICED SYMBOLS
* PRBS7 symbols 0 to 99 (msb from bit 2k, lsb from bit 2k+1, Gray coded). Symbol k starts at
* t0 + (k-1)*ts at the source and is held until the next, as by the slicers' SR latches. With ts
* longer than the clk_fix period, every symbol changes a little later against clk_fix than the
* one before. The second inverter matches the therm_dec output stage.
vmsb msb_src 0 pwl(0 0 {t0+2*ts} 0 {t0+2*ts+40p} {vdd} {t0+3*ts} {vdd} {t0+3*ts+40p} 0
+ {t0+5*ts} 0 {t0+5*ts+40p} {vdd} {t0+6*ts} {vdd} {t0+6*ts+40p} 0 {t0+8*ts} 0 {t0+8*ts+40p} {vdd}
+ {t0+10*ts} {vdd} {t0+10*ts+40p} 0 {t0+11*ts} 0 {t0+11*ts+40p} {vdd}
+ {t0+13*ts} {vdd} {t0+13*ts+40p} 0 {t0+14*ts} 0 {t0+14*ts+40p} {vdd}
+ {t0+15*ts} {vdd} {t0+15*ts+40p} 0 {t0+16*ts} 0 {t0+16*ts+40p} {vdd}
+ {t0+18*ts} {vdd} {t0+18*ts+40p} 0 {t0+19*ts} 0 {t0+19*ts+40p} {vdd}
+ {t0+23*ts} {vdd} {t0+23*ts+40p} 0 {t0+24*ts} 0 {t0+24*ts+40p} {vdd}
+ {t0+26*ts} {vdd} {t0+26*ts+40p} 0 {t0+29*ts} 0 {t0+29*ts+40p} {vdd}
+ {t0+31*ts} {vdd} {t0+31*ts+40p} 0 {t0+32*ts} 0 {t0+32*ts+40p} {vdd}
+ {t0+33*ts} {vdd} {t0+33*ts+40p} 0 {t0+35*ts} 0 {t0+35*ts+40p} {vdd}
+ {t0+36*ts} {vdd} {t0+36*ts+40p} 0 {t0+37*ts} 0 {t0+37*ts+40p} {vdd}
+ {t0+40*ts} {vdd} {t0+40*ts+40p} 0 {t0+41*ts} 0 {t0+41*ts+40p} {vdd}
+ {t0+44*ts} {vdd} {t0+44*ts+40p} 0 {t0+46*ts} 0 {t0+46*ts+40p} {vdd}
+ {t0+48*ts} {vdd} {t0+48*ts+40p} 0 {t0+50*ts} 0 {t0+50*ts+40p} {vdd}
+ {t0+51*ts} {vdd} {t0+51*ts+40p} 0 {t0+52*ts} 0 {t0+52*ts+40p} {vdd}
+ {t0+53*ts} {vdd} {t0+53*ts+40p} 0 {t0+54*ts} 0 {t0+54*ts+40p} {vdd}
+ {t0+55*ts} {vdd} {t0+55*ts+40p} 0 {t0+56*ts} 0 {t0+56*ts+40p} {vdd}
+ {t0+63*ts} {vdd} {t0+63*ts+40p} 0 {t0+69*ts} 0 {t0+69*ts+40p} {vdd}
+ {t0+70*ts} {vdd} {t0+70*ts+40p} 0 {t0+75*ts} 0 {t0+75*ts+40p} {vdd}
+ {t0+77*ts} {vdd} {t0+77*ts+40p} 0 {t0+81*ts} 0 {t0+81*ts+40p} {vdd}
+ {t0+82*ts} {vdd} {t0+82*ts+40p} 0 {t0+83*ts} 0 {t0+83*ts+40p} {vdd}
+ {t0+84*ts} {vdd} {t0+84*ts+40p} 0 {t0+87*ts} 0 {t0+87*ts+40p} {vdd}
+ {t0+91*ts} {vdd} {t0+91*ts+40p} 0 {t0+93*ts} 0 {t0+93*ts+40p} {vdd}
+ {t0+94*ts} {vdd} {t0+94*ts+40p} 0 {t0+97*ts} 0 {t0+97*ts+40p} {vdd}
+ {t0+98*ts} {vdd} {t0+98*ts+40p} 0)
vlsb lsb_src 0 pwl(0 0 {t0+5*ts} 0 {t0+5*ts+40p} {vdd} {t0+6*ts} {vdd} {t0+6*ts+40p} 0
+ {t0+11*ts} 0 {t0+11*ts+40p} {vdd} {t0+13*ts} {vdd} {t0+13*ts+40p} 0
+ {t0+17*ts} 0 {t0+17*ts+40p} {vdd} {t0+18*ts} {vdd} {t0+18*ts+40p} 0
+ {t0+19*ts} 0 {t0+19*ts+40p} {vdd} {t0+20*ts} {vdd} {t0+20*ts+40p} 0
+ {t0+23*ts} 0 {t0+23*ts+40p} {vdd} {t0+27*ts} {vdd} {t0+27*ts+40p} 0
+ {t0+29*ts} 0 {t0+29*ts+40p} {vdd} {t0+30*ts} {vdd} {t0+30*ts+40p} 0
+ {t0+33*ts} 0 {t0+33*ts+40p} {vdd} {t0+34*ts} {vdd} {t0+34*ts+40p} 0
+ {t0+35*ts} 0 {t0+35*ts+40p} {vdd} {t0+37*ts} {vdd} {t0+37*ts+40p} 0
+ {t0+39*ts} 0 {t0+39*ts+40p} {vdd} {t0+42*ts} {vdd} {t0+42*ts+40p} 0
+ {t0+43*ts} 0 {t0+43*ts+40p} {vdd} {t0+44*ts} {vdd} {t0+44*ts+40p} 0
+ {t0+45*ts} 0 {t0+45*ts+40p} {vdd} {t0+46*ts} {vdd} {t0+46*ts+40p} 0
+ {t0+48*ts} 0 {t0+48*ts+40p} {vdd} {t0+53*ts} {vdd} {t0+53*ts+40p} 0
+ {t0+54*ts} 0 {t0+54*ts+40p} {vdd} {t0+55*ts} {vdd} {t0+55*ts+40p} 0
+ {t0+59*ts} 0 {t0+59*ts+40p} {vdd} {t0+62*ts} {vdd} {t0+62*ts+40p} 0
+ {t0+65*ts} 0 {t0+65*ts+40p} {vdd} {t0+66*ts} {vdd} {t0+66*ts+40p} 0
+ {t0+68*ts} 0 {t0+68*ts+40p} {vdd} {t0+69*ts} {vdd} {t0+69*ts+40p} 0
+ {t0+71*ts} 0 {t0+71*ts+40p} {vdd} {t0+73*ts} {vdd} {t0+73*ts+40p} 0
+ {t0+74*ts} 0 {t0+74*ts+40p} {vdd} {t0+76*ts} {vdd} {t0+76*ts+40p} 0
+ {t0+77*ts} 0 {t0+77*ts+40p} {vdd} {t0+78*ts} {vdd} {t0+78*ts+40p} 0
+ {t0+79*ts} 0 {t0+79*ts+40p} {vdd} {t0+81*ts} {vdd} {t0+81*ts+40p} 0
+ {t0+82*ts} 0 {t0+82*ts+40p} {vdd} {t0+86*ts} {vdd} {t0+86*ts+40p} 0
+ {t0+87*ts} 0 {t0+87*ts+40p} {vdd} {t0+89*ts} {vdd} {t0+89*ts+40p} 0
+ {t0+92*ts} 0 {t0+92*ts+40p} {vdd} {t0+94*ts} {vdd} {t0+94*ts+40p} 0
+ {t0+95*ts} 0 {t0+95*ts+40p} {vdd} {t0+96*ts} {vdd} {t0+96*ts+40p} 0
+ {t0+98*ts} 0 {t0+98*ts+40p} {vdd})
Xmsb1 msb_src msb_b vdd_aux vss tb_inv wn=0.42 wp=0.84
Xmsb2 msb_b msb vdd_aux vss tb_inv wn=0.84 wp=1.68
Xlsb1 lsb_src lsb_b vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlsb2 lsb_b lsb vdd_aux vss tb_inv wn=0.84 wp=1.68
cw_msb msb 0 10f
cw_lsb lsb 0 10f

* DEVICES UNDER TEST
* Both take the same symbols, one on each edge, and together load clk_fix, clk2 and clk4 as the
* two banks do.
Xrise msb lsb clk_fix vss clk2 clk4 r7 r6 r5 r4 r3 r2 r1 r0 vdd_rise vss demux14
Xfall msb lsb clk_fix vdd_fall clk2 clk4 f7 f6 f5 f4 f3 f2 f1 f0 vdd_fall vss demux14

* OUTPUT LOADS
* A logic flop input and wire on every bit
Xlr7 r7 lr7 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlr6 r6 lr6 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlr5 r5 lr5 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlr4 r4 lr4 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlr3 r3 lr3 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlr2 r2 lr2 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlr1 r1 lr1 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlr0 r0 lr0 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlf7 f7 lf7 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlf6 f6 lf6 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlf5 f5 lf5 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlf4 f4 lf4 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlf3 f3 lf3 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlf2 f2 lf2 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlf1 f1 lf1 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlf0 f0 lf0 vdd_aux vss tb_inv wn=0.42 wp=0.84
cw_r7 r7 0 10f
cw_r6 r6 0 10f
cw_r5 r5 0 10f
cw_r4 r4 0 10f
cw_r3 r3 0 10f
cw_r2 r2 0 10f
cw_r1 r1 0 10f
cw_r0 r0 0 10f
cw_f7 f7 0 10f
cw_f6 f6 0 10f
cw_f5 f5 0 10f
cw_f4 f4 0 10f
cw_f3 f3 0 10f
cw_f2 f2 0 10f
cw_f1 f1 0 10f
cw_f0 f0 0 10f

.control
set num_threads=1
option klu
op
set vdd_value = "$&v(vdd_aux)"
destroy
let vh = $vdd_value/2
let tper = 1.6n

* PATTERN
* The symbols of the sources as 2*msb + lsb
compose first_half values 0 0 0 2 0 0 3 0 0 2 2 0 3 3 0 2 0 2 3 0 3 2 2 2 1 3 3 1 0 0 3 2 0 2 1 0 3 1 2 2 3 1 3 2 3 0 1 2 2 1
compose second_half values 1 3 1 3 0 3 0 2 2 2 3 3 3 2 0 0 1 0 0 1 2 0 1 1 0 1 3 2 1 0 1 1 2 1 3 1 1 0 3 3 2 2 0 1 3 0 1 0 2 1
let nsym = 100
let expect = vector(nsym)
let k = 0
while k lt 50
  let expect[k] = first_half[k]
  let expect[k + 50] = second_half[k]
  let k = k + 1
end

* RUN PLAN
* Run 0 moves the data change 25 ps later each symbol over 86 checked symbols (2.15 ns), so
* that every bad zone is crossed at least once with ten good symbols on each side. Runs 1 and 2
* step 5 ps a symbol through the zone of edge = 0 and of edge = 1.
let t0s = vector(3)*0 + 1n
let tss = vector(3)*0 + 1.625n
let nwords = vector(3)*0 + 10
let nwords[0] = 22
let runlen = 10
let gmax = 88
let got = vector(2*gmax)*0
let tw1s = vector(3)*0
let dbufs = vector(3)*0
let trefs = vector(3)*0
let spread = vector(2)*0
let power = vector(2)*0

* zones per run and side: start, stop (change time against clk_fix), wrong symbols, count, and
* for run 0 the slot and change time of the last early symbol
let zlo = vector(6)*0
let zhi = vector(6)*0
let zwrong = vector(6)*0
let zcount = vector(6)*0
let zslot = vector(2)*0
let ztime = vector(2)*0
let zx = vector(2)*0
let occlo = vector(8)
let occhi = vector(8)
let occwrong = vector(8)
let segstart = vector(24)
let segend = vector(24)
let segoff = vector(24)

let trial = 0
while trial lt 3
  let t0v = t0s[trial]
  let tsv = tss[trial]
  let nword = nwords[trial]
  let nslot = 4*nword
  let tstop = 20n + nword*4*tper + 0.5n
  if trial gt 0
    alterparam t0=$&t0v
    alterparam ts=$&tsv
    reset
    option klu
  end
  save clk_fix clk4 msb lsb r7 r6 r5 r4 r3 r2 r1 r0 f7 f6 f5 f4 f3 f2 f1 f0 vsup_rise#branch vsup_fall#branch
  tran 5p $&tstop

  * DATA CHANGE TIME
  * The buffer delay is taken from one edge of each kind on msb and lsb against the source grid.
  let tr = -1
  let em_r = -1
  let em_f = -1
  let el_r = -1
  let el_f = -1
  meas tran tr when v(clk_fix)=$&vh rise=1 td=20n
  meas tran em_r when v(msb)=$&vh rise=1 td=20n
  meas tran em_f when v(msb)=$&vh fall=1 td=20n
  meas tran el_r when v(lsb)=$&vh rise=1 td=20n
  meas tran el_f when v(lsb)=$&vh fall=1 td=20n
  if tr lt 0 or em_r lt 0 or em_f lt 0 or el_r lt 0 or el_f lt 0
    echo "error: missing clock or data edge in run $&trial"
    quit 1
  end
  let edges = vector(4)
  let edges[0] = em_r
  let edges[1] = em_f
  let edges[2] = el_r
  let edges[3] = el_f
  let delays = vector(4)
  let k = 0
  while k lt 4
    let sym = floor((edges[k] - t0v - 20p)/tsv + 0.5) + 1
    let delays[k] = edges[k] - (t0v + (sym - 1)*tsv + 20p)
    let k = k + 1
  end
  let dbufs[trial] = mean(delays)
  let trefs[trial] = tr
  if vecmax(delays) - vecmin(delays) gt spread[0]
    let spread[0] = vecmax(delays) - vecmin(delays)
  end

  * WORDS
  * Slot 4w + p holds the symbol in d(2p+1):d(2p) of word w, read at a clk4 rising edge. A bit
  * within 30% of vdd of mid-rail reads as wrong.
  let side = 0
  while side lt 2
    if side = 0
      set pre = "r"
    else
      set pre = "f"
    end
    let w = 0
    while w lt nword
      let wn = w + 1
      let tw = -1
      meas tran tw when v(clk4)=$&vh rise=$&wn td=20n
      if tw lt 0
        echo "error: missing clk4 edge in run $&trial"
        quit 1
      end
      if w = 0
        let tw1s[trial] = tw
      end
      let pos = 0
      while pos lt 4
        let hi = 2*pos + 1
        let lo = 2*pos
        let vm = -1
        let vl = -1
        meas tran vm find v($pre$&hi) at=$&tw
        meas tran vl find v($pre$&lo) at=$&tw
        if vm lt -0.5 or vl lt -0.5
          echo "error: output read failed in run $&trial"
          quit 1
        end
        let slot = side*gmax + 4*w + pos
        let got[slot] = 2*(vm gt vh) + (vl gt vh)
        if abs(vm - vh) lt 0.6*vh or abs(vl - vh) lt 0.6*vh
          let got[slot] = -1
        end
        let pos = pos + 1
      end
      let w = w + 1
    end
    let side = side + 1
  end

  * POWER
  * Averaged over 20 clk4 periods of run 0
  if trial = 0
    let i_rise = 0
    let i_fall = 0
    let tp0 = tw1s[0]
    let tp1 = tw1s[0] + 20*4*tper
    meas tran i_rise avg i(vsup_rise) from=$&tp0 to=$&tp1
    meas tran i_fall avg i(vsup_fall) from=$&tp0 to=$&tp1
    if i_rise ge 0 or i_fall ge 0
      echo "error: supply current read failed"
      quit 1
    end
    let power[0] = -i_rise*$vdd_value
    let power[1] = -i_fall*$vdd_value
  end
  destroy

  * SLIPS
  * A segment is a stretch of at least runlen slots that hold consecutive symbols at one
  * offset (slot n holds symbol n + offset). As the data moves later, the offset drops by one
  * where the retiming flop moves to the next clk_fix edge. The zone between two segments runs
  * from the last symbol known to make the earlier edge (it differs from its neighbour) to the
  * first symbol known to miss it.
  let dlt = tsv - tper
  let side = 0
  while side lt 2
    let base = side*gmax
    let nseg = 0
    let start = 0
    while start le nslot - runlen
      let found = -1
      let offset = -1
      let n = start
      while n le nslot - runlen
        let j = 0
        while j le nsym - n - runlen
          let good = 1
          let m = 0
          while m lt runlen
            if got[base + n + m] ne expect[n + m + j]
              let good = 0
              break
            end
            let m = m + 1
          end
          if good = 1
            let found = n
            let offset = j
            break
          end
          let j = j + 1
        end
        if found ge 0
          break
        end
        let n = n + 1
      end
      if found lt 0
        break
      end
      let n = found + runlen
      while n lt nslot
        if n + offset ge nsym
          break
        end
        if got[base + n] ne expect[n + offset]
          break
        end
        let n = n + 1
      end
      if nseg lt 24
        let segstart[nseg] = found
        let segend[nseg] = n - 1
        let segoff[nseg] = offset
        let nseg = nseg + 1
      end
      let start = n
    end
    if nseg = 0
      echo "error: no run of correct words in run $&trial for edge = $&side"
      quit 1
    end

    let nocc = 0
    let sg = 0
    while sg lt nseg - 1
      let ja = segoff[sg]
      let jb = segoff[sg + 1]
      if jb ne ja - 1
        echo "error: offset steps from $&ja to $&jb in run $&trial for edge = $&side"
        quit 1
      end
      let early = -1
      let n = segend[sg]
      while n ge segstart[sg] and early lt 0
        if got[base + n] ne expect[n + jb]
          let early = n
        end
        let n = n - 1
      end
      let late = -1
      let n = segstart[sg + 1]
      while n le segend[sg + 1] and late lt 0
        if n + ja ge nsym
          let late = n
        else
          if got[base + n] ne expect[n + ja]
            let late = n
          end
        end
        let n = n + 1
      end
      if early lt 0 or late lt 0
        echo "error: slip cannot be placed in run $&trial for edge = $&side"
        quit 1
      end
      let kearly = early + ja
      let klate = late + ja
      let tearly = t0v + (kearly - 1)*tsv + 20p + dbufs[trial]
      let xe = tearly - trefs[trial]
      let xe = xe - tper*floor(xe/tper)
      if nocc lt 8
        let occlo[nocc] = xe
        let occhi[nocc] = xe + (klate - kearly)*dlt
        let wrong = 0
        let n = segend[sg] + 1
        while n lt segstart[sg + 1]
          if got[base + n] ne expect[n + ja] and got[base + n] ne expect[n + jb]
            let wrong = wrong + 1
          end
          let n = n + 1
        end
        let occwrong[nocc] = wrong
        if trial = 0 and nocc = 0
          let zslot[side] = early
          let ztime[side] = tearly
          let zx[side] = xe
        end
        let nocc = nocc + 1
      end
      let sg = sg + 1
    end

    * Two crossings of one zone lie a period apart; their union is kept.
    let cell = 2*trial + side
    let zcount[cell] = nocc
    if nocc gt 0
      let zlo[cell] = occlo[0]
      let zhi[cell] = occhi[0]
      let zwrong[cell] = occwrong[0]
      let q = 1
      while q lt nocc
        let turns = tper*floor((occlo[q] - occlo[0])/tper + 0.5)
        if abs(occlo[q] - turns - occlo[0]) gt 50p
          let za = 1e12*occlo[0]
          let zb = 1e12*occlo[q]
          echo "error: two bad zones in run $&trial for edge = $&side, at $&za ps and $&zb ps"
          quit 1
        end
        if occlo[q] - turns lt zlo[cell]
          let zlo[cell] = occlo[q] - turns
        end
        if occhi[q] - turns gt zhi[cell]
          let zhi[cell] = occhi[q] - turns
        end
        if occwrong[q] gt zwrong[cell]
          let zwrong[cell] = occwrong[q]
        end
        let q = q + 1
      end
    end
    let side = side + 1
  end

  * FINE RUNS
  * Each fine run puts the centre of the coarse zone on its middle slot, taking the symbol in a
  * slot to change one clk_fix period later than the one in the slot before.
  if trial = 0
    let side = 0
    while side lt 2
      if zcount[side] = 0
        echo "error: no bad zone for edge = $&side in the coarse run"
        quit 1
      end
      let width = zhi[side] - zlo[side]
      let tsf = tper + 5p
      if width gt 100p
        let tsf = tper + 1p*floor(width/20p + 1)
      end
      let tmid = ztime[side] + (2*nwords[side + 1] - zslot[side])*tper + (zlo[side] + zhi[side])/2 - zx[side]
      let kmid = floor((tmid - 20p - dbufs[0] - t0s[0])/tper + 0.5) + 1
      let t0f = tmid - 20p - dbufs[0] - (kmid - 1)*tsf
      while t0f lt 0.2n
        let t0f = t0f + tsf
      end
      while t0f ge 0.2n + tsf
        let t0f = t0f - tsf
      end
      let t0s[side + 1] = t0f
      let tss[side + 1] = tsf
      let side = side + 1
    end
  end
  let trial = trial + 1
end

* BAD ZONES
* The fine zone must lie within the coarse one, give or take a coarse step.
let side = 0
while side lt 2
  let cell = 2*(side + 1) + side
  if zcount[cell] = 0
    echo "error: the fine run missed the bad zone for edge = $&side"
    quit 1
  end
  let turns = tper*floor((zlo[cell] - zlo[side])/tper + 0.5)
  let zlo[cell] = zlo[cell] - turns
  let zhi[cell] = zhi[cell] - turns
  if zlo[cell] lt zlo[side] - 25p or zhi[cell] gt zhi[side] + 25p
    echo "error: fine and coarse bad zones disagree for edge = $&side"
    quit 1
  end
  let side = side + 1
end
let zstart = vector(2)
let zstop = vector(2)
let zstart[0] = zlo[2]
let zstop[0] = zhi[2]
let zstart[1] = zlo[5]
let zstop[1] = zhi[5]
let side = 0
while side lt 2
  let turns = tper*floor((zstart[side] + 400p)/tper)
  let zstart[side] = zstart[side] - turns
  let zstop[side] = zstop[side] - turns
  let side = side + 1
end

* MARGIN
* For each change time on a 1 ps grid the better edge keeps the larger distance to its own zone.
let grid = vector(1600)*1p
let centre = (zstart[0] + zstop[0])/2
let half = (zstop[0] - zstart[0])/2
let phase = grid - centre - tper*floor((grid - centre)/tper)
let gap = phase*(phase le tper - phase) + (tper - phase)*(phase gt tper - phase)
let m_rise = (gap - half)*(gap gt half)
let centre = (zstart[1] + zstop[1])/2
let half = (zstop[1] - zstart[1])/2
let phase = grid - centre - tper*floor((grid - centre)/tper)
let gap = phase*(phase le tper - phase) + (tper - phase)*(phase gt tper - phase)
let m_fall = (gap - half)*(gap gt half)
let better = m_rise*(m_rise ge m_fall) + m_fall*(m_fall gt m_rise)
let worst = 1e12*vecmin(better)

let rise_start = 1e12*zstart[0]
let rise_stop = 1e12*zstop[0]
let fall_start = 1e12*zstart[1]
let fall_stop = 1e12*zstop[1]
let rise_wrong = zwrong[2]
let fall_wrong = zwrong[5]
let coarse_rise_start = 1e12*zlo[0]
let coarse_rise_stop = 1e12*zhi[0]
let coarse_fall_start = 1e12*zlo[1]
let coarse_fall_stop = 1e12*zhi[1]
let p_rise = 1e6*power[0]
let p_fall = 1e6*power[1]
let spread_ps = 1e12*spread[0]
echo "bad_zone_rise_start_ps = $&rise_start"
echo "bad_zone_rise_stop_ps = $&rise_stop"
echo "bad_zone_rise_wrong_symbols = $&rise_wrong"
echo "bad_zone_fall_start_ps = $&fall_start"
echo "bad_zone_fall_stop_ps = $&fall_stop"
echo "bad_zone_fall_wrong_symbols = $&fall_wrong"
echo "coarse_zone_rise_start_ps = $&coarse_rise_start"
echo "coarse_zone_rise_stop_ps = $&coarse_rise_stop"
echo "coarse_zone_fall_start_ps = $&coarse_fall_start"
echo "coarse_zone_fall_stop_ps = $&coarse_fall_stop"
echo "better_edge_margin_min_ps = $&worst"
echo "data_change_spread_ps = $&spread_ps"
echo "demux_power_edge0_uw = $&p_rise"
echo "demux_power_edge1_uw = $&p_fall"
quit 0
.endc
.end
