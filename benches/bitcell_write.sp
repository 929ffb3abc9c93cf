bitcell_write write margin and write time of one bitcell
* ============================================================================
* bitcell_write.sp    write margin and write time of one bitcell
* ============================================================================

xdut bl blb wl vdd vss bitcell

* ---------------------------------------------------------------------------
* Supplies and wordline
* ---------------------------------------------------------------------------

vdd   vdd  0  {vdd}
vss   vss  0  0

* 100 ps edge, the row driver's rise at the typical corner
vwl   wl_drive  0  dc {vdd} pwl(0 0 200p 0 300p {vdd})
rwl   wl_drive  wl  1k

* ---------------------------------------------------------------------------
* Bitlines: write driver and column load
* ---------------------------------------------------------------------------

vbit_q   bl_drive   0  dc {vdd}
vbit_qb  blb_drive  0  dc {vdd}
rbl      bl_drive   bl   1
rblb     blb_drive  blb  1
cbl      bl   0  80f
cblb     blb  0  80f

* ---------------------------------------------------------------------------
* Node forcing for the N-curves
* ---------------------------------------------------------------------------

vforce_q   force_q   0  0
vforce_qb  force_qb  0  0
rforce_q   force_q   xdut.q   1e12
rforce_qb  force_qb  xdut.qb  1e12

.ic v(xdut.q)={vdd} v(xdut.qb)=0

.control
op
let vh = v(vdd)
let vlow = 0.25 * v(vdd)
set supply = $&vh
set sweep_low = $&vlow

* ---------------------------------------------------------------------------
* Static write margin
* ---------------------------------------------------------------------------

* The bitline under test is lowered with the other at VDD. For each bitline
* level the stored-high node is forced over its upper range, and the most
* current with which the cell pushes it up is taken. That peak falls through
* zero where the high state vanishes, and its zero is bisected. A DC sweep
* that follows one branch of the latch is not used, because in HSPICE
* compatibility mode ngspice solves every sweep point afresh and lands on
* either state.
set bracketed = 1
foreach side q qb
  alter rforce_$side = 1

  set level_low = -0.5
  set level_high = $supply
  alter vbit_$side dc = $level_low
  dc vforce_$side $sweep_low $supply 10m
  let peak = vecmax(i(vforce_$side))
  set push_low = $&peak
  alter vbit_$side dc = $level_high
  dc vforce_$side $sweep_low $supply 10m
  let peak = vecmax(i(vforce_$side))
  set push_high = $&peak

  * the ends must bracket the flip: written at the lower, held at the upper
  if $push_low gt 0
    echo bitcell_write: $side is not written with its bitline at $level_low V
    set bracketed = 0
  end
  if $push_high le 0
    echo bitcell_write: $side does not hold with its bitline at $level_high V
    set bracketed = 0
  end

  let width = $level_high - $level_low
  while width gt 0.5m
    let mid = 0.5 * ($level_low + $level_high)
    set level_mid = $&mid
    alter vbit_$side dc = $level_mid
    dc vforce_$side $sweep_low $supply 10m
    let peak = vecmax(i(vforce_$side))
    if peak gt 0
      set level_high = $level_mid
      set push_high = $&peak
    else
      set level_low = $level_mid
      set push_low = $&peak
    end
    let width = $level_high - $level_low
  end

  let flip = $level_low + ($level_high - $level_low) * (-$push_low) / ($push_high - $push_low)
  set flip_$side = $&flip
  alter vbit_$side dc = $supply
  alter rforce_$side = 1e12
end

if $bracketed = 1
  let write_margin_mv = 1e3 * min($flip_q, $flip_qb)
  print write_margin_mv
end

* ---------------------------------------------------------------------------
* Write time
* ---------------------------------------------------------------------------

* A 0 is written over a stored 1, with BL pulled to VSS through the write
* driver's resistance and WL rising from VSS.
alter rbl = 2k
alter rblb = 2k
alter vbit_q dc = 0
alter vwl dc = 0
tran 5p 3n
let half = 0.5 * $supply
meas tran wl_rise when v(wl)=$&half rise=1
meas tran cell_flip when v(xdut.q)=v(xdut.qb) cross=1
let write_time_ps = 1e12 * (cell_flip - wl_rise)
print write_time_ps
rusage space
.endc

.end
