Design review
=============

The plan was reviewed before the design started (DR1 to DR11), a second
review of the plan added R1 and R2, a review of the revised plan added DR12
to DR16, the first circuit was read as netlists and waveforms (CR1 to CR6),
the plan of the frequency-locked loop was reviewed (FR1 to FR5), and the
first loop's landing was read (L1 to L4). Each
finding is listed with the failing case, its severity, the fix or the reason
for none, the test or run that covers it, and where it stands now.

Unless a row names another run, figures come from the whole core as drawn
and extracted by Magic (the layout of ``npath_core``, with every leaf and the
wiring between them), run by ``signoff run signoff/npath.toml`` at the five
corners and ten tt mismatch samples. Figures marked schematic come from hand
runs of the same benches on the xschem netlists, outside the repository.
Figures marked model come from the model bench of the same run, which fits
the sampled five-path model at each corner to block simulations of the
extracted leaves.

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
     - RC sized with ideal gates for clocks of 2.6, 3.5 and 4.3 GHz, then
       resized on the transistors at the slow corner (C2 1.03 pF, R2
       230 ohm).
     - tuning bench at all five corners; filter bench at every corner
     - Closed. The model gives 12.1 dB at ss_hot and 12.8 to 16.2 dB
       elsewhere (model.reject_db, every corner met). On the extracted
       transistors the worse side is 11.3 dB at ss_hot, where the ring runs
       at 2.16 GHz (under the 2.6 GHz budget), and 12.1 to 16.4 dB
       elsewhere, so the model reads 0.1 to 0.8 dB high.
   * - DR2
     - A path is sampled once a period, so continuous-time poles overstate
       the rejection.
     - major
     - The path is sized in transient runs of the sampled circuit, never
       from pole positions.
     - the model's RC terms against the one-path bench (``benches/bank.sp``);
       the model against an ideal-switch deck (``tests/test_model.py``)
     - Closed. The model's bank fit gives R1 16.7 ohm, R2 235 ohm, C1
       0.396 pF and C2 1.031 pF at tt, as the bank bench does (16.7, 235,
       0.39 and 1.03). Against a transistor-free five-path deck with ideal
       switches the model's centre gain and rejection agree within 0.001 dB
       at 2.5, 3.5 and 4.5 GHz.
   * - DR3
     - The output node passes charge between paths, which costs 2 to 3 dB of
       centre gain that the planned model lacked.
     - blocker
     - The model must carry the output node as a state.
     - 100 fF against 10 fF runs (``make output-node``); agreement.delta_db
     - Closed. The model carries the output node as a state. With the load
       cut from about 100 fF to 10 fF (146 fF to 56 fF at the node) the
       centre gain rises by 1.99 dB on the extracted core and by 2.08 dB in
       the model at tt, 0.09 dB apart.
       agreement.delta_db is 0.12 to 0.39 dB over the five corners.
   * - DR4
     - A ring loaded by two pulse-gate inputs runs under 3.15 GHz, and a gap
       made of a whole inverter leaves too short a pulse.
     - blocker
     - Tap load kept at one tap inverter per tap. The pulse is the NAND of
       adjacent taps driving one inverter (see the design failures notes).
     - filter bench prints width_ps, width_low_ps, gap_ps and each gate's
       peak at every corner
     - Ring at 3.51 GHz at tt, extracted. Pulses at half swing are 88 ps at
       tt and 138 ps at ss_hot. Open, with DR6.
   * - DR5
     - With the pull-up at half the stage delay the span at ff_hot is about
       5.3%.
     - major
     - Span checked directly on the transistors.
     - tuning bench at every corner; ring bench on the extracted ring
     - Closed. 11.4% at ff_hot and 12.2% at tt, 11.4 to 14.7% over the five
       corners, extracted.
   * - DR6
     - A gap defined at half swing still lets neighbouring switches conduct
       together above 0.25 V at ff_hot.
     - major
     - No two gates above 0.25 V at once, measured at every corner.
     - gate_overlap row (filter.overlap_ps)
     - Open and listed. 36 to 75 ps over the corners, 40 ps at ff_hot.
       Three attempts and the analysis are in the design failures notes.
   * - DR7
     - Fast gate edges need drivers that cost more than the power budget.
     - major
     - Gate edges set by what the pulse path can reach, not faster.
     - filter.power_mw at tt; power bench (``make power``)
     - Met. 8.08 mW at tt, extracted, against 10 mW, with the clock tap.
   * - DR8
     - The first bench plan cost about an hour of CI on eight cores.
     - major
     - One fc run and one sign pair per corner.
     - ngspice on one thread at tt; the whole CI on eight cores
     - Met. 128 s for the filter bench at tt on the extracted core. With
       the model and agreement benches and the C2 fault, the whole CI took
       81 CPU minutes (940 s on eight cores).
   * - DR9
     - Swapping R2's width and length cannot move the rejection enough to be
       caught.
     - blocker for the fault
     - The model's planted fault is C2 at a tenth of its area.
     - the fault's own entry
     - Closed. ``tests/faults/c2_tenth.patch`` (schematic and layout
       script) turns rejection from met to missed at every corner, 3.0 to
       7.1 dB, on the model bench.
   * - DR10
     - Three tones in one window leak into each other's bins.
     - minor
     - Joint least-squares fit of every tone and clock harmonic.
     - ``tests/test_measure.py``, a synthetic three-tone record and the same
       with one tone removed
     - Closed. The amplitudes come back within 1e-6 and the removed tone
       under 1e-9.
   * - DR11
     - The centre gain can exceed half the open-circuit voltage, so loss_db
       is negative.
     - not a fault
     - loss_db is listed in the filter bench's as_printed.
     - the insertion_loss verdict
     - Closed. Met at every corner, from -0.3 dB at ss_cold to 3.1 dB at
       ff_hot, and 2.1 dB worst over the mismatch samples.
   * - R1
     - The binding extracted rows would run on separately extracted leaves
       joined by ideal nets, while a tap short of 2 fF moves the ring by
       about 10%.
     - major
     - The models configuration lists the whole core with its layout, so
       every bench runs on the core extracted as one cell, wiring between
       the leaves included. The estimated wire loads are deleted.
     - ``signoff/npath.toml`` (its cells.spice reads "npath_core, extracted
       by Magic")
     - Closed.
   * - R2
     - A gap of a few picoseconds at half swing cannot stop adjacent
       switches conducting together, and no bench printed the overlap.
     - major
     - The filter bench measures the overlap of neighbouring gates at
       0.25 V at every corner, and the gate_overlap row fails on any.
     - gate_overlap row
     - Open, with DR6.
   * - DR12
     - Pulses of 15 to 20% at half swing with the first circuit's edges
       still overlap at 0.25 V, while full swing needs about 29 ps at that
       slope.
     - blocker
     - The pulse is judged at 0.25 V and at its peak. The filter bench
       prints each gate's width at 0.25 V and at half swing, its peak and
       the overlap.
     - filter bench at every corner and in every mismatch sample
     - Measured. At tt the widest gate is 106 ps at 0.25 V and 88 ps at
       half swing, and the lowest peak is 1.22 V. The overlap is open
       (DR6).
   * - DR13
     - A transmission gate at the switch gate departs from the inverter
       drivers and its broad chains cost 6.9 mW.
     - major
     - Struck. Every attempt kept an inverter at every switch gate.
     - ``make power`` at tt
     - Closed. The drivers are one inverter per phase.
   * - DR14
     - The pulse generator cannot be made cheaper than the drivers by
       shrinking alone.
     - minor
     - One power budget, 8.0 mW at tt on the schematic.
     - ``make power`` at tt
     - Missed by 0.02 mW. The kept clock path drew 8.02 mW on the
       schematic with the estimated wire loads, before the ring was
       centred, and the extracted core draws 8.08 mW with the clock tap.
   * - DR15
     - With only the core listed in the models configuration, the model
       cannot be fitted to the extracted leaves.
     - blocker
     - Every cell listed there carries its layout. Each leaf also has a
       configuration of kind analog with its block bench on the extracted
       leaf.
     - ``signoff/npath_*.toml``
     - Closed. The models configuration lists the bank, ring, pulse
       generator and drivers with their layouts, and the model bench's
       cells hold them as extracted. The C2 fault reaches the model through
       the redrawn bank.
   * - DR16
     - A ring-well fault in the schematic alone is not seen once the core is
       simulated extracted.
     - major
     - The patch edits the schematic and the layout script together, and
       its build redraws and re-extracts.
     - ``signoff run signoff/npath.toml --only faults``; the same fault in
       the ring's own configuration
     - Closed. The fault fails tuning_span on the extracted core.
   * - CR1
     - The switch gates fall short of full swing at ss and in six of ten
       tt mismatch samples.
     - major
     - Clock-path rework: a lighter switch load (12 um and 4 um switches)
       with the drivers and pulse NAND resized to it.
     - ring_startup at every corner; ring_startup_mismatch over the ten
       samples
     - Closed. The lowest gate peaks at 1.10 V at ss_hot and 1.09 V at
       ss_cold (0.97 V is 0.9 vdd), and every mismatch sample has a
       full-swing pulse within 0.53 ns of enable.
   * - CR2
     - 8.72 mW on the schematic against 10 mW extracted.
     - major
     - 8.0 mW at tt on the schematic before drawing.
     - supply_power on the extracted core; ``make power``
     - Closed against the limit. 8.08 mW extracted at tt with the clock
       tap (before it, ring 1.77, pulse generator 5.12, drivers 1.11 mW,
       ``make power``), 1.9 mW under the 10 mW limit.
   * - CR3
     - 11.1 dB of rejection at ss_hot on the lower side.
     - major
     - 12 dB at every corner, the ring centred for extraction, and the band
       kept.
     - selectivity at every corner; ``make bandwidth`` at tt
     - Partly met. C2 was raised to 1.03 pF (design failures notes), which
       gave 12.2 dB at ss_hot on the schematic before the ring was centred,
       and 11.3 dB on the extracted core with the clock tap. The -3 dB band at tt fell to
       0.44 GHz on the extracted core (``make bandwidth``), under the
       0.5 GHz budget.
   * - CR4
     - No bench prints the tune-pin current while the ring runs.
     - major
     - The tuning bench prints it at each tune point, and the ring's tune
       well has its own guard ring.
     - tuning bench at every corner; DRC and LVS of the ring
     - Closed. 4.4 uA flows out of the pin at 0.7 V tune at ff_hot, where
       the PMOS sources forward-bias the well, and under 0.3 uA in
       magnitude at every other corner and tune point, extracted.
   * - CR5
     - 8 ps of phase spacing error at tt.
     - minor
     - Under 5 ps at tt.
     - filter bench's spacing_error_ps
     - Open. 8.0 ps at tt on the extracted core. The ring alone gives
       4.4 ps, so the rest comes from the pulse paths.
   * - CR6
     - The pulses are 25 to 30% of the period and overlap, and the drivers
       are single inverters.
     - major
     - Clock-path rework, and a README that says plainly what is built.
     - gate_overlap; the README's design description
     - Open with DR6. The README describes the adjacent-tap pulse and the
       single-inverter drivers.
   * - FR1
     - In power-down with the reference still running, the reference
       domain kept clocking about 31 flops, about 34 uA at ff_hot against
       the 10 uA limit, which a sleep bench with the reference held would
       not show.
     - blocker
     - Only a two-flop synchroniser of en and lock_en runs on the free
       reference, ahead of a kit clock gate (sg13g2_lgcp_1) that stops the
       rest of the reference domain while either is low. Budget 7 uA at
       ff_hot for the locked filter with the reference running.
     - locked_sleep bench at ff_hot, the logic's synthesised netlist at
       transistor level (row locked_powerdown_current)
     - Closed. 6.56 uA at ff_hot on the whole top cell ``npath_locked``
       drawn and extracted, the logic's routed cells at transistor level
       (``signoff run signoff/npath_locked.toml``). The stock clock-tree
       step had put ten buffers on the free reference, 15 uA of it; the
       flow now builds trees only for ckdiv and the gated reference (design
       failures notes).
   * - FR2
     - A dead band of +-3 counts, sized for one count and one supply, gave
       0.43% of locked error at ss_hot with N = 57, and toggled between two
       codes at ff_cold with N = 141.
     - major
     - Search windows of 256 reference cycles, tracking windows of 512, and
       a band of +-(N/16 + 1) counts.
     - the loop model at every corner, for the N in the middle of the
       corner's range and for N = 91 (rows lock_error and
       lock_error_channel1); the logic bench's cases with N of 57, 91 and
       141
     - Closed. The loop model gives at most 0.23% of locked error (ss_hot)
       over the corners for the N in the middle of each range (58 to 140),
       and 0.13% for N = 91 at tt (model bench, model, on the law held
       within 0.075% of the extracted core). The logic bench's cases with
       N of 57, 91 and 141 lock inside the band with the codes that the
       model gives.
   * - FR3
     - With en sampled on the reference every 26 ns, a 15 ns sleep is missed
       42% of the time, and the windows that are kept read low, so the code
       walks until the ring is about 0.5% fast.
     - major
     - Each window has a flop set as it opens and cleared asynchronously by
       en or lock_en low, read through a synchroniser at the read. Tracking
       needs en high for a whole window.
     - the logic bench's case en_glitch_91 (en low for 15 ns in a search
       window and in a tracking window) and lock_en_toggle_91
     - Closed. Both windows are thrown away, the code holds over them, and
       the loop locks at the same code as without the sleeps (fll_rtl,
       failures 0).
   * - FR4
     - The prescaler deck on the whole core at five corners cost about 12 CPU
       minutes, more than was left under 100.
     - major
     - The prescaler bench runs the ring and pulse generator leaves with the
       clock-tap NANDs and the prescaler, not the whole core.
     - CPU time of each new bench and of the whole CI in the README
     - Closed for the prescaler bench, which takes about 130 CPU seconds at
       tt on the extracted ring, pulse generator and prescaler. The whole
       CI's time is in the README, and it is over the 100 CPU minutes there
       (see the README's CPU section).
   * - FR5
     - No CI bench ran npath_locked, so a top level that wires the code to
       the DAC in reverse bit order (reset's code 32 becomes code 1,
       0.67 V) passed every bench, and nothing measured the enable time
       with the DAC's start or FR1's sleep current.
     - major
     - Two CI benches on npath_locked, every analog block on transistors and
       the logic as the kit's cells from its synthesised netlist: locked at
       every corner and locked_sleep at ff_hot. The binding rows stay on
       npath_filter at 0.95 V tune.
     - locked and locked_sleep rows; the planted fault code_reversed.patch,
       caught by locked_tune_code32
     - Closed. The locked bench runs ``npath_tuned``, the core and the DAC
       as drawn together, extracted, with the logic's routed netlist of kit
       cells in Icarus through d_cosim, because at transistor level the
       logic costs about twenty times the core a time point. It gives
       2.73 ns of enable time at tt and 4.05 ns at ss_hot, 8.35 mW at tt,
       and 3.506 GHz and 0.935 V at code 32 at tt; the reversed code in the
       top level's netlist is caught by locked_tune_code32. The locked
       sleep bench runs the whole top cell extracted.
   * - L1
     - The project row for the DAC's code 63 asked for at least 1.2 V at a
       1.2 V supply, which no level taken from a string on vdd can give.
     - minor
     - Restated as vdd less the tune at code 63, at most 1 mV at tt
       (figure code63_drop_mv of the tunedac bench), which holds the top of
       the 0.7 to 1.2 V tuning range as tightly as the row meant.
     - dac_code63 row on the tunedac bench
     - Closed. Code 63 sits 0.81 uV under vdd at tt on the extracted DAC
       (``signoff sim signoff/npath.toml tunedac --corner tt``).
   * - L2
     - The clock path's block runs gave a ring 1.3% faster than the whole
       extracted core (3.557 against 3.513 GHz at tt), four times the
       loop's +-0.3% lock tolerance, so the loop model's codes and locked
       error belonged to another ring.
     - major
     - The block runs keep each coupling between two of the core's joining
       nets as a capacitor between them, where they had lumped it to
       ground. Neighbouring taps swing against each other, and their 3.3 fF
       of coupling made all of the offset but 0.04%, which comes from the
       power-down block driving the ring's enable.
     - law_offset row on the model bench, from short ring runs of the
       extracted core at 0.7, 0.95 and 1.2 V of tune, at every corner
     - Closed. The law sits 0.037% above the core at tt and at most 0.075%
       (ss_cold) over the five corners (model bench, ``signoff sim
       signoff/npath.toml model --samples 0`` at each corner).
   * - L3
     - The loop drew about 0.7 mW while tracking against its 0.5 mW budget,
       the logic's 0.29 mW of it an OpenROAD estimate with no activity, and
       the locked power-down current had 0.2 uA of margin.
     - minor
     - The logic's power from the activity of an Icarus run of the routed
       netlist, and rests of three windows after each counted window once
       locked, so the prescaler and the counter run a quarter of the time.
       Clock trees only on ckdiv and the gated reference.
     - logic_power_uw on the fll_flow bench (estimate); locked_sleep on the
       whole top cell extracted (npath_locked configuration)
     - Closed at the budget. The logic's estimate is 181 uW, the prescaler
       draws 325 uW dividing (81 uW at a quarter) and the DAC 241 uW, so
       the loop is 0.50 mW at tt while locked; transistor runs of the
       routed logic put it at about 0.43 mW (design failures notes). Before
       the lock the prescaler and counter run every window. The power-down
       current is 6.56 uA at ff_hot on the extracted top.
   * - L4
     - The DAC reaches half a step in 5.25 ns at ss_cold against its 5 ns
       budget.
     - minor
     - Met by the drawn DAC, or recorded.
     - tunedac bench at every corner, on the extracted DAC
     - Open, recorded. The drawn DAC takes 4.75 ns at tt, 5.75 ns at
       ss_cold and ss_hot and 4.0 ns at ff_cold and ff_hot. Wider switches
       slowed it, and 5 ns at ss_cold needs about 38% more string current
       (hand-run copies of the bench, design failures notes). Tune is
       within 100 mV after 1.75 ns at every corner.

Crossings
---------

Before the corners count as closed, each leaf's block bench was run once on
its extracted leaf at the crossings that the specification's ranges allow
(``make crossings``, which runs ``signoff run crossings/npath_crossings.toml
--only spec``). Every row was met, so no block needed mending and no crossing
was added as a row of the main configuration. The whole filter was not run at
the crossings.

.. list-table::
   :header-rows: 1

   * - Row (block)
     - tt
     - ff, 85 C, 1.08 V, bcs
     - ss, 85 C, 1.08 V, bcs
     - ff, -40 C, 1.32 V, wcs
   * - ring tuning span, at least 6%
     - 12.1%
     - 14.4%
     - 13.8%
     - 12.2%
   * - R1 plus input switch, 40 to 110 ohm
     - 75 ohm
     - 89 ohm
     - 100 ohm
     - 64 ohm
   * - lowest switch-gate peak (pulse generator), at least 90% of vdd
     - 99.8%
     - 96.1%
     - 99.0%
     - 98.7%
   * - switch-gate peak (driver), at least 90% of vdd
     - 107%
     - 106%
     - 101%
     - 107%
   * - enable to the ring's enable, at most 150 ps
     - 83 ps
     - 83 ps
     - 132 ps
     - 55 ps
   * - tune DAC's smallest step over 64 codes, at least 0
     - 8.55 mV
     - 7.57 mV
     - 7.32 mV
     - 9.40 mV

The tune DAC joined the crossings once it was drawn. Its row comes from its
own bench alone (``signoff sim crossings/npath_crossings.toml dac --corner
X`` at each crossing), the extracted DAC into the tune pin of the ring's
schematic, and was met at every crossing.
   * - prescaler, ck cycles off 16 a ckdiv period, exactly 0, ck at the
       ring's fastest (3.9, 4.0, 2.5 and 6.2 GHz)
     - 0
     - 0
     - 0
     - 0

The prescaler's block bench was run at the crossings after it was drawn
(``signoff sim crossings/npath_crossings.toml prescaler_block --corner C
--samples 0`` at each corner, extracted prescaler). Its first drawn sizes
did not divide at ss, 85 C and 1.08 V with fast passives, where the ring
runs at 2.47 GHz, and the input inverter was widened (design failures
notes). The row above is from the widened prescaler, which divides at
2.5 GHz at ss_hot but not at 2.6 GHz, so its margin over the ring there is
about 3%.
