Design review
=============

The plan was reviewed before the design started, and a second review of the
plan added two cases (R1 and R2). Each finding is listed with the failing
case, its severity, the fix or the reason for none, the test or run that covers
it, and where it stands now. Figures are from the schematic netlists (xschem,
with estimated wire loads) run by ``signoff run signoff/npath.toml`` unless a
row names another run. No layout exists yet, so no figure here is extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 14 16

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - DR1
     - The rejection budget had one passband at fc, but a single-ended
       five-path filter also passes DC and 2fc, so fc - 1.5 GHz sees the DC
       passband at a slow clock.
     - blocker
     - RC sized with ideal gates for clocks of 2.6, 3.5 and 4.3 GHz (14 to
       18 dB), then checked on the transistors at every corner.
     - tuning bench at all five corners; filter bench at ss_hot and ff_cold
     - Open. The ring runs at 2.18 GHz at ss_hot, under the 2.6 GHz budget,
       and the lower side there is 11.1 dB, the worst of all corners. The
       model's reject_db is not built.
   * - DR2
     - A path is sampled once a period, so continuous-time poles overstate
       the rejection.
     - major
     - The path is sized in transient runs of the sampled circuit, never
       from pole positions.
     - the model's RC terms against a one-path bench
     - Not built. The model does not exist yet.
   * - DR3
     - The output node passes charge between paths, which costs 2 to 3 dB of
       centre gain that the planned model lacked.
     - blocker
     - The model must carry the output node as a state.
     - 100 fF against 10 fF runs; agreement.delta_db
     - Not built (model).
   * - DR4
     - A ring loaded by two pulse-gate inputs runs under 3.15 GHz, and a gap
       made of a whole inverter leaves too short a pulse.
     - blocker
     - Tap load kept at a third of an inverter input, with a tap buffer on
       every node. The gap was tried as one inverter delay and failed (see
       the design failures notes); the pulse is now the adjacent-tap NAND
       driving one inverter.
     - filter bench prints width_ps and gap_ps at every corner
     - Ring at 3.47 GHz at tt. Pulses at half swing are 80 ps at tt, 122 ps
       at ss_hot and 55 ps at ff_cold, with gaps of -21, -21 and -17 ps.
       Open, with R2.
   * - DR5
     - With the pull-up at half the stage delay the span at ff_hot is about
       5.3%.
     - major
     - Span checked directly on the transistors.
     - tuning bench at ff_hot and tt
     - Closed. 10.9% at ff_hot and 11.7% at tt, 10.9 to 14.2% over all five
       corners. The pull-up share was not measured.
   * - DR6
     - A gap defined at half swing still lets neighbouring switches conduct
       together above 0.25 V at ff_hot.
     - major
     - No two gates above 0.25 V at once, measured at every corner.
     - gate_overlap row (filter.overlap_ps)
     - Open. 39 ps at ff_hot, 33 to 52 ps over the corners.
   * - DR7
     - Fast gate edges need drivers that cost more than the power budget.
     - major
     - Gate edges set by what the pulse path can reach, not faster.
     - filter.power_mw at tt; power bench (``make power``) for the blocks
     - Met, 8.72 mW at tt against 10 mW, over the 7 mW budget. By block at
       tt: ring 2.07, pulses 5.18, drivers 1.47, power-down 0.001 mW, tune
       pin 0.00004 mW. The pulse generator, not the drivers, takes most.
   * - DR8
     - The first bench plan cost about an hour of CI on eight cores.
     - major
     - One fc run and one sign pair per corner.
     - ngspice on one thread at tt; the whole CI on eight cores
     - Met. One thread at tt: filter 47 s (5 ns and two 14 ns runs), tuning
       27 s, sleep 2 s. The whole CI is timed in the README.
   * - DR9
     - Swapping R2's width and length cannot move the rejection enough to be
       caught.
     - blocker for the fault
     - The model's planted fault is C2 at a tenth of its area.
     - the fault's own entry
     - Not built (model).
   * - DR10
     - Three tones in one window leak into each other's bins.
     - minor
     - Joint least-squares fit of every tone and clock harmonic.
     - tests/test_measure.py, a synthetic three-tone record and the same
       with one tone removed
     - Closed. The amplitudes come back within 1e-6 and the removed tone
       under 1e-9.
   * - DR11
     - The centre gain can exceed half the open-circuit voltage, so loss_db
       is negative.
     - not a fault
     - loss_db is listed in the filter bench's as_printed.
     - the insertion_loss verdict
     - Closed. Met at every corner, from -0.48 dB at ss_hot to 3.07 dB at
       ff_hot.
   * - R1
     - The binding extracted rows would run on separately extracted leaves
       joined by ideal nets, while a tap short of 2 fF moves the ring by
       about 10%.
     - major
     - Once the core is drawn, the tuning and filter benches run on the
       whole extracted core, and each net keeps its estimated load until
       its wiring is extracted.
     - the core's analog configuration
     - Not built. Listed as core_layout in the pending list.
   * - R2
     - A gap of a few picoseconds at half swing cannot stop adjacent
       switches conducting together, and no bench printed the overlap.
     - major
     - The filter bench measures the overlap of neighbouring gates at
       0.25 V at every corner, and the gate_overlap row fails on any.
     - gate_overlap row
     - Open. The measurement is in, and the row misses at every corner
       (see DR6).
