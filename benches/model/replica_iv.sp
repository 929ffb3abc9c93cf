replica cell read current table
* ============================================================================
* replica_iv.sp    replica cell current against RBL and RWL
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include grids.inc

.param line_step     = 0.025
.param segment_cells = 8

.csparam line_top      = {vdd + line_step / 2}
.csparam line_step     = {line_step}
.csparam segment_cells = {segment_cells}

* ----------------------------------------------------------------------------
* Replica column
* ----------------------------------------------------------------------------

* The table is swept on the drawn column's widest segment (RWL4, rows 8 to
* 15) and divided by its cells. A drawn replica cell reads about 5 % more
* than the schematic replica_cell, which put the model's RBL trip up to 4 %
* late.
vdd  vdd 0 {vdd}
xrep 0 0 0 0 rwl vdd rbl vdd 0 replica_column
vrbl rbl 0 {vdd}
vrwl rwl 0 {vdd}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.option klu

* Each wordline level is its own sweep, because a nested sweep took minutes
* in the simulator's HSPICE mode.
.control
set wr_singlescale
set wr_vecnames
set appendwrite
foreach level $wordline_levels
  alter vrwl dc = $level
  dc vrbl 0 $&line_top $&line_step
  let i_cell = i(vrbl) / $&segment_cells
  wrdata replica_iv.txt i_cell
  destroy all
end
rusage space
.endc

.end
