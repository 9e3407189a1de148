# akimbo-npath

akimbo-npath is a five-path switched-capacitor band-pass filter for the low
band of an impulse-radio UWB receiver, on IHP SG13G2 with 1.2 V sg13_lv
devices. The centre frequency is the frequency of an on-chip five-stage ring
oscillator, about 3.5 GHz, and it is tuned through the n-well voltage of the
ring's PMOS devices. There is no inductor, no external clock and no trim, and
the filter passes signal within a few nanoseconds of enable, so the radio can
sleep between pulses. The design follows the paper "Inductorless tunable SC
5-path band-pass filter" (sections II and III).

```
 tune ───────────────────┐ (ring PMOS wells)
 en ──► powerdown ─en_ring──► ring ─t1..t5─► pulses ─q1..q5─► drivers ─p1..p5─┐
            └─────sleep──────────────────────────┘                          │
 50 Ω source ──► in ────────────────────────────────────────────────────► bank ──► out ─┤├ 100 fF
```

## How it works

Each of the five paths in the bank is an input NMOS switch, an RC ladder
(rppd R1 of 30 Ω, cap_cmim C1 of 0.39 pF, rppd R2 of 300 Ω, cap_cmim C2 of
0.8 pF) and an output NMOS switch on the same phase. A path is connected once a
period, so the ladder's low-pass response is translated to a band around the
clock frequency.

The ring is a NAND (for enable) and four inverters, every PMOS in one n-well
on `tune`. Its taps t1 to t5 are square waves a tenth of a period apart. Each
tap has a buffer that gives a start signal (the tap through two inverters) and
a stop signal (through an inverter and a NOR with `sleep`). Phase k is the NAND
of one tap's start signal and the next tap's stop signal, so its pulse runs
from the rise of tap k to the fall of tap k+1, and the phases come out in the
order t1, t3, t5, t2, t4. One large inverter per phase drives the two switch
gates of its path. In power-down `sleep` holds every stop signal low, so every
switch is open, and `en_ring` low stops the ring in a known state.

The pulse is formed two gates before the switch, because a narrow pulse does
not survive a longer taper in this process (the design failures notes in
`doc/failures.rst` give the figures). The price is that the pulses are wider
than a fifth of the period and neighbouring gates overlap. The filter still
meets every transistor row except ring start-up at the slow corners, but the
non-overlap is open.

## Ports

| Port | Direction | Description |
|---|---|---|
| in | input | RF input, from a 50 Ω source at 0 V DC |
| out | output | filtered output into the next stage, 100 fF |
| en | input | enable, high to run |
| tune | input | ring PMOS n-well, 0.7 to 1.2 V, through 1 kΩ |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

Every figure below is from the schematic netlists (xschem leaves, SPICE top
level with estimated wire loads), run by `signoff run signoff/npath.toml` on
the configuration `signoff/npath.toml`, unless the row names another run.
Nothing is drawn yet, so no figure is extracted, and the model does not exist
yet. The mid tune is 0.95 V.

| Figure | Limit | tt | Worst corner | Run |
|---|---|---|---|---|
| Centre frequency | 3.15 to 3.85 GHz at tt | 3.47 GHz | | tuning bench |
| Tuning span, 0.7 to 1.2 V | at least 6% | 11.7% | 10.9% (ff_hot) | tuning bench |
| Insertion loss | at most 8 dB | 0.69 dB | 3.07 dB (ff_hot) | filter bench |
| Insertion loss, 10 mismatch samples | at most 8 dB | 1.13 dB worst | | filter bench |
| Rejection at fc ± 1.5 GHz, transistors | at least 10 dB | 15.1 dB | 11.1 dB (ss_hot) | filter bench |
| Rejection, model | at least 10 dB | not built | | model bench |
| Enable to 1 dB settling | at most 10 ns | 2.78 ns | 4.23 ns (ss_cold) | filter bench |
| Ring start-up, full-swing pulse on all gates | at most 2 ns | 0.67 ns | not reached at ss_cold and ss_hot | filter bench |
| Supply power | at most 10 mW at tt | 8.72 mW | | filter bench |
| Power-down VDD current | at most 10 uA at ff_hot | | 1.43 uA (ff_hot) | sleep bench |
| Power-down tune-pin current | reported | | -0.025 uA (ff_hot), flowing out of the pin | sleep bench |
| Gate overlap above 0.25 V | none | 42 ps | 52 ps (ss_hot) | filter bench |

Over the corners the ring runs from 2.18 GHz (ss_hot) to 5.28 GHz (ff_cold).
The power at tt splits into ring 2.07 mW, pulse generator 5.18 mW, drivers
1.47 mW and power-down 0.001 mW (`make power`, the power bench at tt).

![Switch gates at tt](doc/gates_tt.png)

The switch gates at tt over one and a half periods (schematic, filter bench,
`make plots`). The dotted line is 0.25 V, where a switch starts to conduct,
and the dashed line is 0.9 vdd. Neighbouring gates overlap above 0.25 V.

![Settling after enable at tt](doc/settling_tt.png)

The output after enable at tt (schematic, filter bench, `make plots`): the
half difference of the sign pair, and the centre gain in a sliding window.
Nothing reaches the output before enable.

Open items, each with its figure and reason, are in `signoff/pending`, which
CI prints. The design review findings and where each stands are in
`doc/design_review.rst`.

## Running it

The project needs ngspice, xschem, the IHP SG13G2 kit under `$PDK_ROOT`
(default `/opt/pdk`) and the sign-off tool `signoff`, all of which come with
this kind of machine. Only `SIGNOFF PASS` on the last line of `signoff run` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

Set up and run the main bench at the typical corner:

```
python3 -m pip install numpy matplotlib pytest && make sim BENCH=filter CORNER=tt
```

Run the tests (the measurement tests, then `signoff run` on every
configuration in `signoff/`):

```
make test
```

`make netlist` writes the leaf netlists from the schematics into
`build/netlist/`. Nothing generated is committed.

## CPU time

On one ngspice thread at tt, the filter bench (a 5 ns run and two 14 ns runs)
takes 47 s, the tuning bench 27 s and the sleep bench 2 s, so a 25 ns
whole-circuit transient takes about 35 s. The whole CI (`bash .ci/run` on a
clean clone, with the planted fault and the ten mismatch samples) took 3.3
minutes on eight cores, 20 CPU minutes in all.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics and their symbols |
| `spice/npath_filter.spice` | top level, with the estimated wire loads |
| `benches/` | ngspice decks: tuning, filter, sleep, power |
| `npath/` | measurement code (tone fit, settling, pulse timing, power) |
| `tests/` | measurement tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design failures notes |
