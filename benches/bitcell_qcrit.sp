bitcell_qcrit critical charge of each storage node
* ============================================================================
* bitcell_qcrit.sp    critical charge of each storage node
* ============================================================================

xdut bl blb wl vdd vss bitcell

* ---------------------------------------------------------------------------
* Hold condition
* ---------------------------------------------------------------------------

vdd   vdd  0  {vdd}
vss   vss  0  0
vwl   wl_drive   0  0
vbl   bl_drive   0  {vdd}
vblb  blb_drive  0  {vdd}
rwl   wl_drive   wl   1k
rbl   bl_drive   bl   1k
rblb  blb_drive  blb  1k

.param state = 1
.ic v(xdut.q)={vdd*state} v(xdut.qb)={vdd*(1-state)}

* ---------------------------------------------------------------------------
* Strike currents
* ---------------------------------------------------------------------------

* i(t) = Q/(tf-tr) (exp(-t/tf) - exp(-t/tr)), tr = 5 ps. The charge of each
* strike (in fC) and the fall time (in ps) are the voltages of sources, so
* that alter sets them without a reset.
.param rise = 5p
vcharge_q_high   charge_q_high   0  0
vcharge_q_low    charge_q_low    0  0
vcharge_qb_high  charge_qb_high  0  0
vcharge_qb_low   charge_qb_low   0  0
vfall            fall            0  20

* off NMOS drain of a high node: out of the node to VSS
bstrike_q_high   xdut.q   vss      i = 1e-15*v(charge_q_high)/(1e-12*v(fall)-{rise}) * (exp(-time/(1e-12*v(fall))) - exp(-time/{rise}))
bstrike_qb_high  xdut.qb  vss      i = 1e-15*v(charge_qb_high)/(1e-12*v(fall)-{rise}) * (exp(-time/(1e-12*v(fall))) - exp(-time/{rise}))
* off PMOS drain of a low node: from VDD into the node
bstrike_q_low    vdd      xdut.q   i = 1e-15*v(charge_q_low)/(1e-12*v(fall)-{rise}) * (exp(-time/(1e-12*v(fall))) - exp(-time/{rise}))
bstrike_qb_low   vdd      xdut.qb  i = 1e-15*v(charge_qb_low)/(1e-12*v(fall)-{rise}) * (exp(-time/(1e-12*v(fall))) - exp(-time/{rise}))

.control
op
let vh = v(vdd)
set supply = $&vh

set results = ( )
set bracketed = 1
foreach state 1 0
  alterparam state = $state
  reset
  if $state = 1
    set nodes = ( q_high qb_low )
  else
    set nodes = ( q_low qb_high )
  end

  foreach node $nodes
    set least = 1000
    foreach fall 20 50 100 200
      alter vfall dc = $fall
      let stop = 1e-12 * (6 * $fall + 500)
      let step = 1e-13 * $fall
      set stop_time = $&stop
      set step_time = $&step
      set low = 1
      set high = 400

      * the ends must bracket the flip: the cell holds at low and flips at high
      foreach charge $low $high
        alter vcharge_$node dc = $charge
        tran $step_time $stop_time
        let last = length(time) - 1
        let held = (v(xdut.q)[last] - v(xdut.qb)[last]) * (v(xdut.q)[0] - v(xdut.qb)[0])
        set held = $&held
        destroy all
        if $charge = $low
          if $held le 0
            echo bitcell_qcrit: $node tf $fall ps flips at $low fC, the lower end
            set bracketed = 0
          end
        else
          if $held gt 0
            echo bitcell_qcrit: $node tf $fall ps holds at $high fC, the upper end
            set bracketed = 0
          end
        end
      end

      let ratio = $high / $low
      while ratio gt 1.01
        let mid = sqrt($low * $high)
        set charge = $&mid
        alter vcharge_$node dc = $charge
        tran $step_time $stop_time
        let last = length(time) - 1
        let held = (v(xdut.q)[last] - v(xdut.qb)[last]) * (v(xdut.q)[0] - v(xdut.qb)[0])
        if held gt 0
          set low = $charge
        else
          set high = $charge
        end
        destroy all
        let ratio = $high / $low
      end
      alter vcharge_$node dc = 0
      echo qcrit $node tf $fall ps: $low fC
      let smaller = min($least, $low)
      set least = $&smaller
    end
    set results = ( $results $least )
  end
end

* results in the order struck: q_high qb_low q_low qb_high
let qcrit_q_high_fc = $results[1]
let qcrit_qb_low_fc = $results[2]
let qcrit_q_low_fc = $results[3]
let qcrit_qb_high_fc = $results[4]
let qcrit_fc = min(min(qcrit_q_high_fc, qcrit_q_low_fc), min(qcrit_qb_high_fc, qcrit_qb_low_fc))

* a bound is no answer, so nothing is printed unless every search bracketed
if $bracketed = 1
  print qcrit_q_high_fc qcrit_q_low_fc qcrit_qb_high_fc qcrit_qb_low_fc qcrit_fc
end
rusage space
.endc

.end
