sense_offset testbench: column sense-amplifier offset by bisection
* ============================================================================
* sense_offset.sp    sense-amplifier offset of one column
* ============================================================================

.include ../build/spice/column.spice
.include ../build/xschem/out_latch.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------------
* Column, idle but for the sense amplifier
* ----------------------------------------------------------------------------

* Wordlines and write drivers are off and precharge is released, as at SAE.
xdut vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss vss sae s sb bl blb vdd vss column

* The bitlines are held through 10 kohm, far above the isolation devices, so
* that over the decision the column's own bitline load takes the kickback.
rbl  bl  bl_drive  10k
rblb blb blb_drive 10k
vbl  bl_drive  0 dc {vdd}
vblb blb_drive 0 dc {vdd}

* ----------------------------------------------------------------------------
* Sense enable
* ----------------------------------------------------------------------------

* Three kit x16 buffers, the drive of the macro's three SAE inverters, loaded
* as the macro's SAE net by 15 more amplifiers and their wire
vsae_in sae_in 0 pwl(0 0 1n 0 1.1n {vdd})
xsae_buffer1 sae_in vss vss vdd vdd sae sky130_fd_sc_hd__buf_16
xsae_buffer2 sae_in vss vss vdd vdd sae sky130_fd_sc_hd__buf_16
xsae_buffer3 sae_in vss vss vdd vdd sae sky130_fd_sc_hd__buf_16
xload1  vdd vdd sae load_s1  load_sb1  vdd vss sense_amp
xload2  vdd vdd sae load_s2  load_sb2  vdd vss sense_amp
xload3  vdd vdd sae load_s3  load_sb3  vdd vss sense_amp
xload4  vdd vdd sae load_s4  load_sb4  vdd vss sense_amp
xload5  vdd vdd sae load_s5  load_sb5  vdd vss sense_amp
xload6  vdd vdd sae load_s6  load_sb6  vdd vss sense_amp
xload7  vdd vdd sae load_s7  load_sb7  vdd vss sense_amp
xload8  vdd vdd sae load_s8  load_sb8  vdd vss sense_amp
xload9  vdd vdd sae load_s9  load_sb9  vdd vss sense_amp
xload10 vdd vdd sae load_s10 load_sb10 vdd vss sense_amp
xload11 vdd vdd sae load_s11 load_sb11 vdd vss sense_amp
xload12 vdd vdd sae load_s12 load_sb12 vdd vss sense_amp
xload13 vdd vdd sae load_s13 load_sb13 vdd vss sense_amp
xload14 vdd vdd sae load_s14 load_sb14 vdd vss sense_amp
xload15 vdd vdd sae load_s15 load_sb15 vdd vss sense_amp

* Wire of the other 15 columns, 7.6 fF each in the extracted column
cwire_sae sae vss 114f

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------

xlatch s sb q vdd vss out_latch
cq q vss 20f
.ic v(q)=0

* ----------------------------------------------------------------------------
* Bisection on BL - BLB
* ----------------------------------------------------------------------------

.option klu
.save v(vdd) v(s) v(sb)

.control
op
let vh = v(vdd)
set vh = "$&vh"

* The lower bitline sits below VDD by the split and the other stays at VDD,
* as in a read. A positive split lowers BLB, so S must fall.
set lo = -0.1
set hi = 0.1
set step = 0
set ok = 1
set balanced = 0
let width = $hi - $lo

while width > 1e-4
  if $step = 0
    set split = $lo
  end
  if $step = 1
    set split = $hi
  end
  if $step = 2
    let mid = ($lo + $hi) / 2
    set split = "$&mid"
  end
  let vbl_level = $vh - ($split lt 0) * abs($split)
  let vblb_level = $vh - ($split gt 0) * abs($split)
  alter vbl dc = $&vbl_level
  alter vblb dc = $&vblb_level
  tran 5p 5n 0 20p

  * outputs at the end of the window, and the higher of the two throughout
  let s_end = v(s)[length(time) - 1]
  let sb_end = v(sb)[length(time) - 1]
  let high_output = (v(s) gt v(sb)) * v(s) + (v(s) le v(sb)) * v(sb)
  let both_fell = vecmin(high_output) lt 0.8 * $vh
  let reads_one = (s_end lt 0.1 * $vh) and (sb_end gt 0.9 * $vh)
  let reads_zero = (sb_end lt 0.1 * $vh) and (s_end gt 0.9 * $vh)
  let undecided = not (reads_one or reads_zero)
  set both_fell = "$&both_fell"
  set reads_one = "$&reads_one"
  set undecided = "$&undecided"
  destroy all

  if $both_fell = 1
    echo sense_offset: S and SB both fell at split $split V
    set ok = 0
    break
  end

  * A latch still balanced after 4 ns has an input within a small fraction of
  * a millivolt of its offset, so the split is taken as the offset.
  if $undecided = 1
    if $step lt 2
      echo sense_offset: no decision at split $split V
      set ok = 0
    else
      set balanced = 1
    end
    break
  end

  * the ends must bracket the offset
  if $step = 0
    if $reads_one = 1
      echo sense_offset: offset below $lo V
      set ok = 0
      break
    end
    set step = 1
  else
    if $step = 1
      if $reads_one = 0
        echo sense_offset: offset above $hi V
        set ok = 0
        break
      end
      set step = 2
    else
      if $reads_one = 1
        set hi = $split
      else
        set lo = $split
      end
    end
  end
  let width = $hi - $lo
end

if $balanced = 1
  set lo = $split
  set hi = $split
end

* offset is BL - BLB where the decision changes
if $ok = 1
  let offset_mv = 500 * ($lo + $hi)
  print offset_mv
end
rusage space
.endc

.end
