* blocks.sp : block admittances in place, the loop closed at DC only
.include "@HEADER@"
.include "@NETLIST@"
.include "@CORE@"

@FRAME@

*------------------------------------------------------------------------------
* ports
*------------------------------------------------------------------------------
* Each port node is joined to its neighbour through Lj, so the whole loop
* holds its operating point, and is forced in AC through Cp from its own Vp.
* With every Vp but one at zero, the currents in the Vp are one column of the
* blocks' short-circuit admittances.
@PORTS@

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* operating point at the load
op
@OPERATING_POINT@

* one column a run
alter @RAIL@ acmag=0
@COLUMNS@

* pass law: the load swept with the loop closed
dc @LOAD@ @SWEEP@
wrdata sweep.dat @SWEEP_VECTORS@

* pass block at a second load
alter @LOAD@ dc=@SECOND_LOAD@
op
@SECOND_POINT@
@SECOND_COLUMNS@

* minimum load with no load current, where it is on at every corner
alter @LOAD@ dc=0
op
@IDLE_POINT@
@IDLE_COLUMNS@

* minimum load along the load
dc @LOAD@ @MINIMUM@
wrdata minimum.dat @SWEEP_VECTORS@

* rail lowered at the load, the reference held and then out of reach
alter @LOAD@ dc=@ILOAD@
dc @RAIL@ @LINE@
wrdata line.dat @LINE_VECTORS@
alter @REFERENCE@ dc=@DROPOUT_VREF@
dc @RAIL@ @FLOOR@
wrdata floor.dat @LINE_VECTORS@
.endc
.end
