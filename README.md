# akimbo-npath

akimbo-npath is a five-path switched-capacitor band-pass filter for the low
band of an impulse-radio UWB receiver, on IHP SG13G2 with 1.2 V sg13_lv
devices, and the same filter with a frequency-locked loop that puts its
centre on a UWB channel. The centre frequency is the frequency of an on-chip
five-stage ring oscillator, about 3.5 GHz, and it is tuned through the n-well
voltage of the ring's PMOS devices. There is no inductor, no external clock
and no trim, and the filter passes signal within a few nanoseconds of
enable, so the radio can sleep between pulses. The design follows the paper
"Inductorless tunable SC 5-path band-pass filter" (sections II and III).

There are two top levels. `npath_filter` is the filter with its tune pin,
and every row of the specification is stated and measured on it.
`npath_locked` adds a 6-bit tune DAC on the tune pin, a prescaler on the
ring and the loop logic, which counts the prescaled ring against a 38.4 MHz
reference and sets the DAC so that the centre sits at N times 38.4 MHz. With
N = 91 that is 3494.4 MHz, channel 1 of IEEE 802.15.4 HRP UWB.

```
 ref 38.4 MHz ───► npath_fll ──code[5:0]──► npath_tunedac ──tune──┐ (ring PMOS wells)
 target[7:0] ────►  (logic)  ◄──ckdiv── npath_prescaler ◄──ck──┐   │
 rst_n, lock_en ─►     │                                       │   │
 locked, slow, fast ◄──┘ ck_en ───────────────────────────┐    │   │
                                                          ▼    │   ▼
 en ──► powerdown ─en_ring──► ring ─t1..t5─► pulses (clock tap) ─q1..q5─► drivers ─p1..p5─┐
            └─────sleep─────────────────────────┘                                         │
 50 Ω source ──► in ────────────────────────────────────────────────────────────────► bank ──► out ─┤├ 100 fF
```

`npath_filter` is the part below the loop, with `tune` as its pin; `npath_locked`
is the whole drawing.

## How it works

Each of the five paths in the bank is an input NMOS switch (12 um), an RC
ladder (rppd R1 of 17 Ω, cap_cmim C1 of 0.39 pF, rppd R2 of 230 Ω, cap_cmim C2
of 1.03 pF) and an output NMOS switch (4 um) on the same phase. A path is
connected once a period, so the ladder's low-pass response is translated to a
band around the clock frequency. The switches are small so that one inverter
can swing their gates fully within a pulse at the slow corners, and C2 is
large because the lower side of the band at a slow clock is set by the DC
passband, which C2 holds down.

The ring is a NAND (for enable) and four inverters, every PMOS in one n-well
on `tune`. Its taps t1 to t5 are square waves a tenth of a period apart. Each
tap has an inverter (u), and from it a start signal (x, a second inverter) and
a stop signal (y, a NOR with `sleep`). Phase k is the NAND of one tap's start
signal and the next tap's stop signal, so its pulse runs from the rise of
tap k to the fall of tap k+1, and the phases come out in the order t1, t3, t5,
t2, t4. One inverter per phase (16 um and 6 um) drives the two switch gates
of its path. In power-down `sleep` holds every stop signal low, so every
switch is open, and `en_ring` low stops the ring in a known state.

The pulse is formed two gates before the switch, because a narrow pulse does
not survive a longer taper in this process, so the drivers are single
inverters rather than the tapered drivers of the specification's block list.
The price is that the pulses are wider than a fifth of the period and
neighbouring gates overlap. On the extracted core, and in the model fitted
to the extracted leaves, the filter meets every binding row of the
specification at every corner, but the project's own non-overlap row is open
(`doc/failures.rst` gives the three attempts and the figures).

## The frequency-locked loop

Every channel centre of IEEE 802.15.4 HRP UWB is a whole multiple of
38.4 MHz, so the loop counts the ring against a 38.4 MHz reference. A small
NAND on each tap inverter of the pulse generator gates the ring onto `ck`
while `ck_en` is high; only the first tap's NAND is used, and the other four
are dummies, so every tap carries the same load. The prescaler
(`npath_prescaler`) divides `ck` by 16 in four stages. The first is a
true-single-phase divider clocked by the inverted `ck`, which stays low while
`ck` is held, so only its output node floats and a weak keeper holds it; the
other three are static master-slave stages. `ckdiv` is at most 376 MHz, with
the ring at 6.0 GHz at 0.7 V tune at ff_cold, under the 400 MHz that the
logic is timed for.

The tune DAC (`npath_tunedac`) is ratiometric. A string of 63 unit rppd
resistors from vdd over a bottom leg gives 64 taps from 0.55 vdd to vdd, about
8.6 mV a step at 1.2 V, and a two-level switch matrix (eight taps to a row
line, eight row lines to `tune`, PMOS switches with NAND3 decoders) picks
one. While `en` is low the string carries no current and a PMOS holds `tune`
at vdd, so the ring's wells are not forward-biased in power-down. A higher
code is a higher tune and a slower ring.

The loop logic (`rtl/npath_fll.sv`) works in the reference domain. Each
window, it opens a gate for W reference cycles; a two-flop synchroniser
passes the gate into the `ckdiv` domain, where a counter counts `ckdiv` edges
while it is high. The count is read four reference cycles after the gate
closes, when the counter has been still for many `ckdiv` cycles, so no
changing multi-bit value crosses the domains. A ring exactly at N f_ref
counts N W / 16.

1. After reset the code is 32 (about 0.93 V of tune at 1.2 V) and `locked`,
   `slow` and `fast` are low. With `lock_en` low the code holds, so a filter
   that never locks runs near the specification's mid tune.
2. With `en` and `lock_en` high, a binary search sets the six code bits from
   the top in six windows of 256 reference cycles (a count of 16 N).
3. The loop then tracks in windows of 512 cycles (a count of 32 N), one code
   step a window while the count is outside a dead band of +-(N/16 + 1)
   counts. `locked` rises after four windows in a row inside the band.
   While locked, each counted window is followed by three rest windows in
   which the clock tap stays shut and nothing is counted, so the prescaler
   and the counter run a quarter of the time. The first window that falls
   outside the band clears `locked`, and the loop counts every window until
   it has locked again. A sleep during a rest ends the rest.
4. At code 0 with the count still under the band, `slow` is set, and at
   code 63 with it still over, `fast`: the target is outside the tuning
   range. Each clears when the count comes back inside.
5. A window during which `en` or `lock_en` fell, however briefly, is thrown
   away. A flop set when the window opens is cleared asynchronously by `en`
   or `lock_en` low and read through a synchroniser at the read, because
   sampling `en` on the reference would miss a sleep shorter than 26 ns. So
   tracking needs `en` high for a whole window.
6. The reference domain is clock-gated by a kit clock gate (sg13g2_lgcp_1)
   whenever `en` or `lock_en` is low, behind a two-flop synchroniser of the
   two on the free reference, which are the only flops that a running
   reference clocks in power-down.

A lock from reset takes the six search windows and at least four tracking
windows, about 95 us. A radio calibrates once after power-up; each wake-up
then uses the held code at once, and the loop can track while the radio
listens for a window or longer.

The loop model (`npath/fll.py`) is the same algorithm on counts. The model
bench gives it the ring's frequency at every code, from the tuning law of the
clock path's block runs (held within 0.3% of the extracted core's ring at
every corner by the `law_offset` row) taken at the DAC's 64 levels into the
ring's tune node (operating points with the ring stopped, since its PMOS sources sit on
vdd and bias the wells either way), and it gives the locked frequency, its error, the flag and the lock
time at each corner, for N = 91 and for the N in the middle of that corner's
range. The count of each window carries its quantisation, and the locked
error printed is the worst over four phases of the count.

## Layout

The whole core `npath_core` is drawn in Magic from the kit's device
generators. `make layout` runs one Magic script, `layout/npath_core.tcl`,
which holds the shared drawing procedures, draws each leaf from its own file
in `layout/` and then stacks the leaves into the core, writing a GDS file for
every cell. From the top: the bank, the drivers, the pulse generator, and
the ring with the power-down block at the far left and the prescaler
between them.

- The bank is five identical paths at a 30 um pitch, with a column of dummy
  switches at each end. Both switches of a path sit at the bottom, so its
  phase strap is short, and the `in` and `out` buses run across all five with
  a vss shield between them.
- The drivers sit in a strip under the bank, one under each path, and the
  pulse generator's five gates sit under them in the same columns, so every
  phase strap is the same length on the same layers.
- The ring is one row of five stages with equal tap wiring. Its PMOS share
  one n-well on `tune`, ringed by a substrate guard tied to vss.
- The five ring taps fan out to the pulse generator's tap inverters over
  routes of equal length, with a detour where a tap's own offset is short.
- Each tap inverter has its clock NAND just left of it, on `u` and the
  `ck_en` row. The five are drawn alike, down to the output stub, so the taps
  stay equally loaded. The first one's output is `ck`, which runs down and
  over the prescaler to its input at the prescaler's right-hand end, and
  `ck_en` runs straight down to a pin on the core's bottom edge.
- The prescaler is one row of CMOS columns under the pulse generator,
  between the power-down block and the ring: the ckdiv driver on the left,
  then stages 4 to 2, and stage 1 with the `ck` input on the right. Each
  column joins its NMOS and PMOS gates in poly and its shared drains with a
  Metal1 strap across a narrow gap, and each net has one Metal2 track, so
  the first stage's nodes carry 1 to 4 fF of wire. `ckdiv` leaves at its
  left-hand end and runs straight down to a pin on the bottom edge.
- Each leaf keeps its own vdd, brought out as a pin of the core, and every
  vss rail reaches one spine on the left.

![Core layout](doc/core_layout.png)

The drawn core, 199 um by 139 um (`make plots`, which runs
`layout/picture.py` on `build/layout/npath_core.gds`).

The tune DAC is a leaf of its own (`layout/npath_tunedac.tcl`), 103.5 um by
49.9 um. Its string is eight columns of ten unit rppd, eight real units with
a dummy at each end, and each column carries its eight tap switches beside
the units' heads. The bottom leg is two more columns of the same units with
dummies, the foot switch sits under them, the column decoders are stacked on
the left and the code inverters and row decoders run along the top. Its
code pins and `en` are on the top edge and `tune` on the right edge.

The same Magic run then draws the two top cells (`layout/npath_locked.tcl`).
`npath_tuned` is the core with the DAC under its right-hand side, joined by
the straps that the two need alone: `tune` from the DAC's right edge along
the channel under the core and up past the ring to the ring's tune strap,
`en` from the power-down block's pin to the DAC, and the supplies. The
blocks' vdd rails meet on a TopMetal1 bus along the channel, through via
stacks beside the power-down block, on a Metal1 spine right of the drivers
(which joins the ring's, the pulse generator's and the drivers' rails) and
beside the DAC's vdd strap; the prescaler's rail reaches the power-down
block's over the vss spine on Metal2. The vss rails meet on a TopMetal2 bus
through stacks under the core's bottom rail and beside the DAC's. The code
bits arrive on Metal3 tracks in the channel, each rising to the DAC's top
edge, a bit further right on a higher track so that no track crosses
another bit's drop.

`npath_locked` places `npath_tuned` over the loop logic's routed GDS from the
stock flow, read into Magic unchanged, and adds the straps to the logic's
pins: `en`, `ck_en` and `ckdiv` on its top edge and the code bits on its
right edge, whose sides the flow's pin constraints set (`flow/pins.tcl`).
vdd drops onto the logic's outer core ring on TopMetal1, and vss crosses it
on TopMetal2 and lands on the inner ring on TopMetal1. The top's own pins
`ref`, `rst_n`, `lock_en`, `target0` to `target7`, `locked`, `slow` and `fast`
are the logic's pins on its left edge, `en` is on the left edge at the
channel, `in` and `out` are the bank's, and vdd and vss are on TopMetal1.
`make lef` writes its abstract view, `build/lef/npath_locked.lef`, with its
pins and the rest of its metal as obstruction (Magic's `lef write -hide`).

![Locked filter layout](doc/locked_layout.png)

The locked filter, 268 um by 305 um: the logic at the bottom left, the DAC
at the bottom right and the core above (`make plots`, from
`build/layout/npath_locked.gds`).

## Model

The Python model (`npath/model.py`) is the sampled five-path transfer
function. It holds the five paths' ladders (C1 and C2 of each path), the input
node and the output node as states of one linear system whose conductances
follow the switch gates through one period. Each switch's conductance is its
fitted on-resistance law, g = beta (vg - vt)^alpha, applied to a trapezoid
gate of fitted peak, width, edges and position, so the rounded, overlapping
pulses of the real clock path are in it, and the output node carries one
path's charge into the next. With the period cut into 400 steps, in each of
which the conductances are held, the state transition over one period gives
the response at the tone's own frequency and at every clock harmonic, and
the 1 to 10 GHz response in 10 MHz steps (`model.transfer` on 901
frequencies, one thread) took 0.38 s here.

Its terms are fitted at each corner by the model bench (`npath/model_bench.py`),
which simulates the drawn and extracted leaves through signoff's corner header:
gate sweeps and ac runs of the bank for each path's switch laws, R1, R2, C1,
C2 and the input and output node capacitances, and the ring, pulse generator,
drivers and bank together at 0.7, 0.95 and 1.2 V of tune for the ring's
frequency, its tuning law and the five gate waveforms. The wiring between the
leaves comes from the core's extraction. A coupling between two joining nets
stays a capacitor between them, because neighbouring taps swing against each
other, and the rest of each net's wiring goes to ground. The whole core runs
only as a ring, for three periods after it settles at each tune point, so
that the bench can print how far the tuning law sits from the extracted core
(`law_offset_pct`, 0.037% at tt and at most 0.075% at ss_cold). It prints
the rejection at fc +- 1.5 GHz, the centre gain, the -3 dB band, the
group-delay variation across it and a noise figure. The noise figure is an estimate: `.noise` of one
path of the extracted bank with its gate held at the fitted pulse peak, times
the source noise that the clock harmonics fold onto fc in the model.

The agreement bench runs the same model and the whole extracted core at the
same corner, and compares the centre gain. A tone exactly at fc also reaches
the output through its image at -fc, whose share depends on the tone's phase
against the clock, so the bench runs the tone in sine, minus sine and cosine
and separates the tone's own gain from the image, as the model gives it.

## Ports

| Port | Top | Direction | Description |
|---|---|---|---|
| in | both | input | RF input, from a 50 Ω source at 0 V DC |
| out | both | output | filtered output into the next stage; in every figure a cap_cmim drawn for 100 fF at tt, which follows the passives corner, so it is smaller at the bcs corners (ff_cold, ff_hot) and larger at the wcs corners (ss_cold, ss_hot) |
| en | both | input | enable, high to run |
| tune | npath_filter | input | ring PMOS n-well, 0.7 to 1.2 V, through 1 kΩ |
| ref | npath_locked | input | reference clock, 38.4 MHz CMOS square wave |
| rst_n | npath_locked | input | asynchronous reset of the loop logic, active low; the code returns to 32 |
| lock_en | npath_locked | input | high: the loop measures and steers the code; low: the code holds |
| target0 to target7 | npath_locked | input | N, static while the loop runs; the loop sets fc = N × 38.4 MHz |
| locked | npath_locked | output | the last four windows fell inside the dead band |
| slow, fast | npath_locked | output | the code is at 0 (63) and the ring is still too slow (fast): N is outside the tuning range |
| vdd, vss | both | supply | 1.08 to 1.32 V |

`locked`, `slow` and `fast` change only at the end of a window (about
6.9 us while searching and 13.5 us while tracking) and hold while `en` or
`lock_en` is low. The logic's port for the reference is named `ref_clk`,
because `ref` is a keyword of SystemVerilog.

The core has a vdd pin for each block (`vdd_pd`, `vdd_ring`, `vdd_pulses`,
`vdd_drivers`, `vdd_prescaler`), which the top level ties together. It also
has the clock tap's `ck_en` (input, high to let the ring reach the prescaler)
and `ckdiv` (output, the ring divided by 16), which `npath_filter` holds low
and leaves open.

## Results

Every figure below comes from the whole core as drawn and extracted by Magic,
run by `signoff run signoff/npath.toml` in a clean clone's `.ci/run`, at the
five corners and ten tt mismatch samples, unless the row names another run.
The mid tune is 0.95 V. Rows marked model come from the model bench of the
same run, fitted at each corner to block simulations of the extracted leaves.
signoff labels every row of this configuration "configured"; every cell
that the benches instantiate is drawn and extracted (the filter's benches
take the core and the kit's buffer, the locked bench `npath_tuned`), except
the loop logic, which runs as its routed netlist of kit cells. The
insertion-loss rows take one phase of the tone against the ring, set by the
instant that the ring starts. A tone exactly at fc also reaches the output
through its image at -fc, so its centre gain moves with that phase; the
datasheet's agreement table gives the gain of the tone alone.

| Figure | Limit | tt | Worst corner | Run |
|---|---|---|---|---|
| Centre frequency | 3.15 to 3.85 GHz at tt | 3.51 GHz | | tuning bench |
| Tuning span, 0.7 to 1.2 V | at least 6% | 12.2% | 11.4% (ff_hot) | tuning bench |
| Tune-pin current while running | reported | 0.11 uA | 4.4 uA out of the pin (ff_hot, 0.7 V tune) | tuning bench |
| Insertion loss | at most 8 dB | 1.38 dB | 3.06 dB (ff_hot) | filter bench |
| Insertion loss, 10 mismatch samples | at most 8 dB | 1.89 dB worst | | filter bench |
| Rejection at fc ± 1.5 GHz, transistors | at least 10 dB | 16.4 dB | 11.3 dB (ss_hot) | filter bench |
| Rejection, model | at least 10 dB | 16.2 dB | 12.1 dB (ss_hot) | model bench (model) |
| Centre gain, model against transistors | within 1 dB | 0.21 dB | 0.39 dB (ff_hot) | agreement bench (model and extracted core) |
| -3 dB band, model | reported | 0.42 GHz | 0.27 GHz (ss_cold) | model bench (model) |
| Group-delay variation in the band, model | at most 80 ps at tt (stretch) | 399 ps, unmet | | model bench (model) |
| Noise figure, estimate from .noise | at most 12 dB at tt (stretch) | 10.4 dB | 11.3 dB (ss_hot) | model bench (model) |
| Output-node check, 100 fF against 10 fF | model within 0.3 dB of the transistors | 0.09 dB | | `make output-node` at tt |
| Enable to 1 dB settling | at most 10 ns | 2.42 ns | 3.92 ns (ss_hot) | filter bench |
| Ring start-up, full-swing pulse on all gates | at most 2 ns | 0.53 ns | 0.85 ns (ss_hot) | filter bench |
| Ring start-up, 10 mismatch samples | at most 2 ns | 0.54 ns worst | | filter bench |
| Supply power | at most 10 mW at tt | 8.08 mW | | filter bench |
| Power-down VDD current | at most 10 uA at ff_hot | | 1.32 uA (ff_hot) | sleep bench |
| Power-down tune-pin current | reported | | 0.02 uA out of the pin (ff_hot) | sleep bench |
| Gate overlap above 0.25 V | none | 52 ps | 75 ps (ss_hot) | filter bench |
| -3 dB band | 0.5 GHz budget | 0.44 GHz | | `make bandwidth` |

The clock tap's five NANDs load each tap inverter by 0.9 fF more (extracted),
which cost 0.1 dB of rejection at tt and 0.2 dB at ss_hot and about 0.07 mW,
and left fc at tt within 0.01% of the core without them. The filter's tone
benches now step by at most 4 ps, which against 1 ps moved fc by 0.3% and
the centre gain by 0.05 dB at tt on the schematic, at half the CPU time.

Over the corners the ring runs from 2.16 GHz (ss_hot) to 5.40 GHz (ff_cold)
on the filter bench. The lowest switch-gate peak is 1.10 V at ss_hot, against
0.97 V for 0.9 vdd, and the phase spacing error is 8.0 ps at tt. The power
at tt splits into ring 1.77 mW, pulse generator 5.20 mW, drivers 1.12 mW and
power-down under 0.01 mW (`make power`, the power bench at tt on the
extracted core).

`make bandwidth CORNER=tt` (a sign pair of nine tones from fc - 0.56 GHz to
fc + 0.62 GHz, fitted jointly, on the extracted core) gives a -3 dB band of
0.44 GHz, from 0.26 GHz under fc to 0.19 GHz over it, with a centre gain of
-1.5 dB. The group delay is 925 ps at the centre and varies by 300 ps across
the band. The band is under the 0.5 GHz that a UWB channel would want,
because C2 was raised for the rejection at ss_hot (see the design failures
notes).

![Response from 1 to 10 GHz](doc/response.png)

The response from 1 to 10 GHz at tt: the model fitted to the extracted leaves
(line, the tt terms of `signoff run signoff/npath.toml`), the model's
envelope over the five corners (grey), and the extracted core's transistor
response (points, `make sweep CORNER=tt`). The model gives a centre gain of
-1.28 dB at tt against -1.49 dB for the tone alone on the extracted core
(agreement bench), a -3 dB band of 0.42 GHz and a group delay of 839 ps at
the centre. With the output load cut from about 100 fF to 10 fF, the centre
gain rises by 1.99 dB on the extracted core and by 2.08 dB in the model
(`make output-node CORNER=tt`), so the model's output-node term is within
0.09 dB of the transistors.

### The locked filter and the loop

These figures come from the same run, `signoff run signoff/npath.toml` in the
clean clone's `.ci/run`, on the blocks as drawn: the `locked` bench runs
`npath_tuned` (the core with the prescaler inside it, and the DAC, with the
straps between them) extracted as one cell, and the loop logic's routed
netlist of kit cells in Icarus through d_cosim. The power-down row runs the
whole top cell `npath_locked` extracted, the logic's cells as transistors,
in its own configuration (`signoff run signoff/npath_locked.toml`). Rows
marked model come from the loop model on the model bench's block runs of
the same corner.

| Figure | Limit | tt | Worst corner | Run |
|---|---|---|---|---|
| Enable to 1 dB settling, DAC starting from vdd, code 32 | at most 10 ns | 2.73 ns | 4.05 ns (ss_hot) | locked bench |
| Supply power, code held | at most 8.5 mW at tt | 8.35 mW | | locked bench |
| Centre frequency at code 32 after reset | 3.15 to 3.85 GHz at tt | 3.506 GHz | | locked bench |
| Tune at code 32 after reset | 0.930 to 0.940 V at tt | 0.935 V | | locked bench |
| Insertion loss and rejection at code 32 | reported | 1.83 dB, 16.0 dB | 2.84 dB (ff_hot), 12.0 dB (ss_hot) | locked bench |
| Power-down VDD current, ref running, lock_en high | at most 7 uA at ff_hot | | 6.56 uA (ff_hot) | locked_sleep bench, whole top extracted (npath_locked configuration) |
| Tuning law against the extracted core's ring, worst of 0.7, 0.95 and 1.2 V | within +-0.3% | +0.037% | +0.075% (ss_cold) | model bench (model and extracted core) |
| Locked error, N in the middle of the corner's range | within +-0.3% | 0.08% (N = 92) | 0.23% (ss_hot, N = 58) | model bench (model) |
| Locked error, N = 91 | within +-0.3% at tt | 0.13% | | model bench (model) |
| Lock time from lock_en | 150 us budget | 95 us | 109 us (ss_cold, ff_cold) | model bench (model) |
| Prescaler, division over 64 ckdiv periods at 0.7 V tune | exactly 16 | 0 cycles off | 0 at every corner | prescaler bench |
| Prescaler power while dividing | reported | 325 uW | 616 uW (ff_cold) | prescaler bench |
| DAC smallest step over 64 codes | monotonic | 8.55 mV | 7.24 mV (ss_hot) | tunedac bench |
| DAC code 0 at 1.2 V, and vdd less code 63 | at most 0.7 V, at most 1 mV | 0.661 V, 0.81 uV | | tunedac bench |
| DAC start to half a step, and to 100 mV | 5 ns budget | 4.75 ns, 1.75 ns | 5.75 ns (ss_cold, ss_hot), 1.75 ns | tunedac bench |
| DAC string power | reported | 241 uW | 319 uW (ff_hot) | tunedac bench |
| Logic bench, cases off the model | none | 0 of 11 | | fll_rtl |
| Logic outputs unknown after reset | none | 0 | | fll_rtl |
| Logic routing violations | none | 0 | | fll_flow |
| Logic worst slack, 5% derate | at least 0 | 0.245 ns (slow), 0.105 ns (fast) | | fll_flow |
| Logic area | reported | 6864 um2 | | fll_flow |
| Logic power while locked, estimate | reported | 181 uW | | fll_flow (report_power on the routed netlist's activity) |

Channel 1 lies inside the tuning range at tt only. At the slow corners the
ring's range is 2.09 to 2.45 GHz and the loop sets `slow`; at the fast ones
it is 4.64 to 5.78 GHz and it sets `fast`. The code-32 figures show the
circuit that a radio gets before it calibrates, and the model's lock error
the circuit after it.

The DAC's code 63 sits 0.81 uV under vdd in its operating point at tt, from
the off switches' leakage through the two on switches; no level of a string
from vdd can exceed vdd, so the row holds code 63 within 1 mV of vdd. The
drawn DAC reaches half a step of its code-32 level in 5.75 ns at ss_cold and
ss_hot, over its 5 ns budget, because its layout adds 19 fF on tune and 5 to
12 fF on each tap; 5 ns there needs about 38% more string current, which the
loop's power budget does not have (design failures notes). Tune is within
100 mV of its level after 1.75 ns at every corner, which is what the locked
enable time rests on.

While locked at tt the loop draws the DAC's 241 uW, the prescaler's 325 uW
for one window in four (81 uW), and 181 uW for the logic, an estimate from
OpenROAD's `report_power` on the routed netlist with its extracted wiring and
the activity of an Icarus run of the same netlist over four counted windows
and their rests (`fll_flow` bench). That is 0.50 mW against the 0.5 mW
budget. Hand-run transistor decks of the routed logic at tt gave 246 uW
while a window counts and 68 uW with ckdiv held, about 113 uW at a quarter
duty, so the estimate errs high. Before the lock the prescaler and the
counter run every window, and the loop draws about 0.81 mW with the
transistor figure for the logic. The prescaler was widened for its drawn wire, which doubled its
power (design failures notes).

`make reach` (the clock path's and the DAC's block runs of the extracted
leaves and DAC, model) gives this reach table for channel 1 at tt, with the
range of N that locks at each point:

```
temp C  vdd V   code 0 MHz  code 63 MHz  N that lock  N = 91
------  -----   ----------  -----------  -----------  ------------------------
   -40   1.14       3484.2       3023.2  79 to 90     slow, -0.3% off
   -40   1.20       3896.7       3399.5  89 to 101    locked at code 49, +0.05%
   -40   1.26       4301.7       3773.0  99 to 112    fast, +8.0% off
    27   1.14       3421.3       2983.6  78 to 89     slow, -2.1% off
    27   1.20       3784.3       3318.1  87 to 98     locked at code 36, +0.13%
    27   1.26       4138.4       3648.1  95 to 107    fast, +4.4% off
    85   1.14       3361.3       2949.5  77 to 87     slow, -3.8% off
    85   1.20       3683.9       3250.2  85 to 96     locked at code 25, +0.06%
    85   1.26       3996.1       3545.4  93 to 104    fast, +1.5% off
```

So at tt the loop holds channel 1 from -40 to 85 C at 1.2 V, and misses it
at 1.14 V even at -40 C, by 0.3%; a supply 5% off moves the ring by more
than the tune range. At the outer corners, each at its own supply and
temperature, the loop locks the N in the last column but one and flags
channel 1:

```
corner   temp C  vdd V   code 0 MHz  code 63 MHz  N that lock  N = 91
-------  ------  -----   ----------  -----------  -----------  ------------------------
ss_cold     -40   1.08       2449.5       2119.7  56 to 63     slow, -29.9% off
ss_hot       85   1.08       2392.1       2094.0  55 to 62     slow, -31.5% off
ff_cold     -40   1.32       5779.8       5006.1  131 to 150   fast, +43.3% off
ff_hot       85   1.32       5281.7       4643.2  121 to 137   fast, +32.9% off
```

The thirteen points took about 22 CPU minutes on a loaded machine.

`make locked-loop CORNER=tt` runs the closed loop on transistors. On the
drawn `npath_tuned` extracted (core, prescaler and DAC), with the RTL in
Icarus through d_cosim and windows of 8 and 16 reference cycles, it read
the windows at 0.419, 0.809 and 1.200 us with codes 32, 48 and 40 and
counts 46, 45 and 45, against the loop model's same codes and counts 46,
44 and 45, and the code then went to 36 as the model gives (no code missed,
counts within one; `doc/locked_loop_tt.csv`, 109 CPU minutes). These are the codes and counts of the earlier run of the same
target, on the extracted core with the prescaler and the DAC as schematics,
from reset with `lock_en` high for 1.4 us, against the loop model on the
same corner's clock-path and DAC block runs, each read a code update of the
search:

| Read | Code of the window | Model's code | Count | Model's count |
|---|---|---|---|---|
| 0.419 us | 32 | 32 | 46 | 47 |
| 0.809 us | 48 | 48 | 45 | 45 |
| 1.200 us | 40 | 40 | 45 | 46 |

The code then went to 36, as the model gives, and no window differed from
the model, which also gives 32, 48, 40 and 36 on its own counts. The counts
are within one of the model's, whose law then ran the ring about 1.3% faster
than the extracted core, before the block runs kept the taps' couplings.
The run took 3,848 CPU seconds (68 minutes wall). The
comparison printed at the end of that run misread the logged code as the
code after each read; the figures above are from the same run's log read
again with the corrected comparison (`python3 -m npath.locked_loop --compare
FOLDER 1.2`).

Each leaf also has a configuration of kind analog (`signoff/npath_ring.toml`
and so on), which checks its DRC, LVS and extraction and runs its own block
bench on the extracted leaf at tt, ss_hot and ff_cold.

| Block | Row | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| ring | tuning span of the ring alone, at least 6% | 12.3% | 13.9% | 12.4% |
| bank | R1 plus the input switch, 40 to 110 Ω | 75 Ω | 102 Ω | 62 Ω |
| pulses | lowest switch-gate peak, ring to bank, at least 90% of vdd | 101% | 101% | 100% |
| drivers | switch-gate peak for a fifth-period pulse, at least 90% of vdd | 107% | 102% | 107% |
| power-down | enable to the ring's enable, at most 150 ps | 82 ps | 129 ps | 55 ps |
| prescaler | ck cycles off 16 a ckdiv period over 16 periods, ck from kit cells at the ring's fastest (3.9, 2.45, 6.0 GHz) | 0 | 0 | 0 |
| tune DAC | smallest step over 64 codes into the ring's tune pin, at least 0 | 8.55 mV | 7.24 mV | 9.73 mV |
| core | tuning span of the whole core, at least 6% | 12.2% | 13.9% | 12.3% |

The locked filter's configuration (`signoff/npath_locked.toml`) checks
`npath_tuned` and `npath_locked` for DRC and LVS, the latter against its
netlist with the logic's routed kit cells, extracts both, compares the LEF
of `make lef` with the layout, and holds the power-down current of the
whole top cell extracted, 6.56 uA at ff_hot against 7 uA (SIGNOFF PASS in
the clean clone's CI).

A gate can peak above vdd, because it is kicked up through the driver's
gate-drain capacitance when the pulse ends.

![Switch gates at tt](doc/gates_tt.png)

The switch gates at tt over one and a half periods (extracted core, filter
bench, `make plots`). The dotted line is 0.25 V, where a switch starts to
conduct, and the dashed line is 0.9 vdd. Neighbouring gates overlap above
0.25 V.

![Settling after enable at tt](doc/settling_tt.png)

The output after enable at tt (extracted core, filter bench, `make plots`):
the half difference of the sign pair, and the centre gain in a sliding
window. Before enable a small part of the input reaches the output past the
open switches.

The datasheet, `doc/datasheet.rst`, gives every row at every corner with its
margin and source, the model's response, tuning law, UWB pulse response,
harmonic responses, fitted terms, error budget and noise estimate, and the
power by block. `make datasheet` writes it.

Open items, each with its figure and reason, are in `signoff/pending`, which
CI prints. The design review findings and where each stands are in
`doc/design_review.rst`, and the design failures on the way are in
`doc/failures.rst`.

## Running it

The project needs ngspice (with its d_cosim code model for Icarus), xschem,
Magic, Icarus Verilog, Yosys, OpenROAD and the kit's stock OpenROAD flow
(ORFS, at `$FLOW_HOME`, default `/opt/orfs/flow`), the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`) and the sign-off tool `signoff`, all of which
come with this kind of machine. Only `SIGNOFF PASS` on the last line of
`signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

Set up and run the main bench at the typical corner:

```
python3 -m pip install numpy matplotlib pytest klayout && make sim BENCH=filter CORNER=tt
```

This draws and extracts the core, runs the filter bench at tt and its ten
mismatch samples, and prints every figure and each row's verdict. It ends in
`make: *** [Makefile:81: sim] Error 1`, because `signoff sim` exits non-zero
while any row it runs is missed, and `gate_overlap` is missed at every corner
(`row gate_overlap, missed: 52.2802 ps (at most 0) at tt` just above). The
other figures are still printed and valid. That row is listed in
`signoff/pending` with its figure and reason.

Run the tests (the measurement tests, then `signoff run` on the main
configuration):

```
make test
```

CI (`.ci/run`) also runs `signoff run` on each leaf's, the core's and the
locked filter's configuration in `signoff/`. Outside CI, `make bandwidth` runs the nine-tone
band and group-delay bench at one corner, `make sweep` the transistor
response from 1 to 10 GHz (21 tones in three sign pairs), `make power` splits
the power by block, `make output-node` compares the centre gain at 100 fF and
10 fF of load on the transistors and in the model, and `make crossings` runs
each leaf's block bench at the crossings of the corners
(`crossings/npath_crossings.toml`). All of these take `CORNER=...`.
`make model-mismatch` runs the model bench at tt on ten fixed-seed mismatch
samples of the block runs (`mismatch/npath_mismatch.toml`, two samples at a
time) and writes their figures to `build/model_mismatch.json`
(`python3 -m npath.mismatch`).

`make datasheet` runs `signoff run signoff/npath.toml`, then the runs above
at tt, and writes `doc/datasheet.rst` with its plots from their records
(`python3 -m npath.datasheet`). Nothing generated is committed but the
datasheet and the PNGs in `doc/`, which `make datasheet` and `make plots`
write.

The loop logic is built by `make logic`: the stock flow from `rtl/npath_fll.sv`
to the routed GDS (`build/logic/npath_fll.gds`) with its routed netlist
(`build/logic/npath_fll.v`), a SPICE netlist of those cells in the kit's pin
order and the RTL's port order with the kit's cell netlists after it
(`python3 -m npath.logic_netlist`, for the top's LVS and the locked sleep
bench), and an Icarus image of the same cells for d_cosim (for the locked
bench). The flow runs once, in the build, and `make layout` needs its GDS.
The logic's benches in `signoff run` are `fll_rtl` (the RTL in Icarus around
the loop model, `python3 -m npath.fll_rtl`, cases in `tests/cases/fll/`) and
`fll_flow` (`flow/fll_flow.sh`, which judges the routed result: the router's
violations, the worst setup and hold slack at both library corners with a 5%
derate, the area, and `logic_power_uw`, the power while tracking from
`python3 -m npath.logic_power`, an estimate from OpenROAD's `report_power`
on the activity of an Icarus run of the routed netlist from the lock on).
`make lef` writes the locked filter's abstract view. No GDS or LEF is
committed. Outside CI, `make reach` runs the clock path's and the DAC's
block runs at tt over -40, 27 and 85 C and 1.14, 1.2 and 1.26 V and at the
four outer corners, prints both reach tables and writes them to
`build/reach.json`, and `make locked-loop` runs the closed loop on
transistors (below) and writes its windows to `doc/locked_loop_tt.csv`.

## CPU time

On one ngspice thread at tt, the tuning bench on the extracted core (three
6 ns runs at a 1 ps step) takes 74 s. The filter bench (a 5 ns run and two
14 ns runs) and the agreement bench now step by at most 4 ps, which halves
the 128 s and three minutes that they took at 1 ps (measured on the
filter bench's schematic). The model bench took 84 s at tt, of which about
29 s are the extracted core's three short ring runs that check the tuning
law (56 s without them). These are user
times of `signoff sim signoff/npath.toml BENCH --corner tt --samples 0`,
several at a time on eight cores.

| Bench | CPU at tt | Runs in CI |
|---|---|---|
| model | 84 s, of which about 29 s are the core's three ring runs | five corners, and the C2 fault at five corners |
| prescaler | about 130 s | five corners |
| tunedac | 26 s, with KLU | five corners |
| locked | about 145 s a corner, with KLU | five corners, and the reversed-code fault at tt |
| locked_sleep, whole top extracted | about 120 s | ff_hot, in the locked filter's configuration |
| fll_rtl | 5 s | once, and the tracking-sign fault |
| fll_flow | a few seconds (the flow itself runs in `make logic`, about 140 CPU s) | once |
| reach | about 100 s a point on a loaded machine | outside CI, `make reach` |
| locked_loop | over an hour | outside CI, `make locked-loop` |

The locked bench runs the loop logic's netlist in Icarus through d_cosim
rather than at transistor level, because at transistor level the 538 cells
cost about twenty times the core's time a time point, and it sets
`xtrtol=7`, because with an XSPICE model present ngspice otherwise halves
its error tolerance and doubles the time points (design failures notes).
The benches that hold the extracted DAC solve with KLU, which gives the same
figures in a third of the time, because the DAC's 2,200 extracted
capacitors make the matrix large.

The whole CI (`bash .ci/run` on a clean clone with an empty HOME, with every
configuration, the ten mismatch samples and the five planted faults) took
1,757 s on eight cores and 134 CPU minutes in all, as `.ci/run` prints at
its end, with one closed-loop run outside CI on the same machine. That is
over the 100 CPU minutes that keep it within an hour on a two-core machine.
The drawn blocks added their own configurations (the DAC, the prescaler and
the locked filter), the model bench's check of the law against the core
added about 5 CPU minutes with its C2 fault, and the prescaler widened for
its drawn wire costs more a run. An earlier clean-clone run of the same
benches took 127 CPU minutes with other runs loading the machine.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics and their symbols, the prescaler and the tune DAC among them |
| `spice/` | the core (`npath_core.spice`), the core with its DAC as drawn (`npath_tuned.spice`) and the two top levels (`npath_filter.spice`, `npath_locked.spice`) |
| `rtl/` | the loop logic, `npath_fll.sv` |
| `flow/` | the stock flow's configuration for the loop logic, its constraints and pin sides, the script that judges its result and the slack report |
| `layout/` | Magic scripts for each leaf, the core and the two top cells, the abstract view's script, the rppd marker fix and the layout picture |
| `benches/` | ngspice decks: whole-circuit benches, each leaf's block bench, the model's block runs, the loop logic's testbench and its d_cosim wrapper |
| `npath/` | measurement code (tone fit, settling, pulse timing and shape, band, power), the filter model (`model.py`), its fit (`fit.py`), the loop model (`fll.py`), the model, agreement, locked and logic benches, the logic's SPICE netlist writer, the reach table, the mismatch summary and the datasheet generator |
| `tests/` | tests of the measurements and the models, their inputs in `tests/cases/` (an ideal-switch five-path deck, the logic bench's cases in `fll/`), planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `crossings/`, `mismatch/` | configurations run outside CI: the crossings, and the model bench's mismatch samples |
| `doc/` | datasheet, design review table, design failures notes and plots |
