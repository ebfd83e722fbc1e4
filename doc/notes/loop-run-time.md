# Run time of the closed loop on transistors

The loop bench runs in three stages at each corner. The fits come first
(bands and ranges, the oscillator table, the DTC line, I_cp of every code
and the MMD's delay and p read), in decks of a few blocks each, up to three
side by side. Then the settling run (behavioural oscillator and divider,
every other block on transistors) runs beside the all-transistor runs: one
pre-run or two to start within 0.02 % of 8.000 GHz, then the +20 ps and
-20 ps runs side by side. The bench never has more than three ngspice runs
going, each on one thread.

The cost a reference cycle follows from the step limit, because between
edges the solver sits on it. The settling run is held to 3 ps and the
all-transistor runs to 1 ps by failures of the solver at larger steps (see
the note on the loop's time step), not by accuracy.

## Measured

At tt on 20 December 2026, branch `loop` at commit 1284ec8, with two other
benches' ngspice runs on the machine:

| stage | step limit | time | a reference cycle |
|---|---|---|---|
| fits | 1 to 2 ps | 5.0 min | |
| settling run, 99 cycles | 3 ps | 19.6 min | 11.8 s |
| transistor pre-run 0, 4.1 cycles | 1 ps | 5.6 min | 83 s |
| transistor pre-run 1, 4.1 cycles | 1 ps | 5.8 min | 86 s |
| late and early runs, side by side | 1 ps | stopped after 6.2 min at 15.13 ns | 78 s |

The bench ended after 25.7 minutes, when both paired runs stopped on a time
step too small at their second compared reference edge (see the note on the
loop's time step). Run through, they would have taken about 17 minutes, so
the bench about 37. ss and ff were not run with this bench.

## Where the time goes

- The all-transistor runs dominate: at 1 ps a reference cycle is 3200 points
  of about 25 ms with the ring, MMD and output buffer in. Two pre-runs of
  four cycles and the paired runs of thirteen cycles make about 29 minutes.
- The settling run at 3 ps costs about 1070 points a cycle of 10 to 14 ms,
  depending on how loaded the machine is. Its 100 cycles take about 20
  minutes, so it finishes before the transistor runs do.
- The fits take 5 to 7 minutes, half of it the divider fit, whose six runs
  carry the ring and MMD on transistors.

The target of 10 s a cycle for the settling run is met only on an unloaded
machine, and the bench's 25-minute target is missed while the all-transistor
runs need 1 ps.

## On the final sizes

At commit c74ea4b (20 December 2026), the transistor runs at their new 2 ps
limit (see the note on the loop's time step), all three corners side by side
with a model bench and a duty bench on the machine (load 8 to 11 on eight
cores):

| corner | fits | settling run, a cycle | transistor pre-runs | paired runs, a cycle | bench |
|---|---|---|---|---|---|
| tt | 6.1 min | 16.45 s | 2 | 71 s | 34.1 min |
| ss | 6.1 min | 16.39 s | 2 | 68 s | 34.0 min |
| ff | 9.7 min | stopped in its pre-run | 2 | 55 s | 32.3 min |

The settling run's cost a cycle follows the machine's load: the same deck
took 11.6 s a cycle at tt with two other runs beside it. The first pre-run
starts 0.16 to 0.26 % off 8.000 GHz at tt and ss, because the oscillator table
comes from the ring without the pump, DTC and divider around it, so each
corner needs a second pre-run of about three minutes.

In the CI run of commit a2b7065 (all benches side by side, 51 minutes in
all), the loop bench took 38.8 minutes at tt and 33.6 at ss, the settling run
15.0 and 13.0 s a cycle and the paired runs 53 and 42 s a cycle. At ff the
bench ended after 17.3 minutes, when its settling pre-run stopped and its
second transistor pre-run failed its operating point.

In the CI run of commit 0e7a40b (46.5 minutes in all), the loop bench took
34.4 minutes at tt, 30.1 at ss and 28.3 at ff. The settling run took 14.0 and
12.4 s a cycle at tt and ss, and the paired runs 54 and 46 s a cycle.


## A longer step for the settling run

The settling run is the bench's longest path (in the CI run of 479ec4f it
ended 3.5 minutes after the paired runs at tt), so a longer step limit would
shorten the bench. On 21 December 2026 the settling pre-run at tt was run
alone at 5 ps, on the blocks of 479ec4f and the fit of that corner (range 0,
band 1, vctrl 0.3912 V, I_cp code 32). It stopped on a time step too small at
3.659 ns, cause unrecorded, after ngspice had warned of a singular matrix at
the pump servo's mirror node (`xcp.xservo.nmirrorp2`). The limit stays at
3 ps, and the pump servo is being rebuilt (finding N4), so the run is worth
repeating on the new pump.

## Fits cut to what the loop uses (finding N25)

The fits took 13 minutes at tt in the CI run of 94197ab. Most of it read
figures the loop never uses: 128 serial pump sweeps, a divider fit of one
plain and five tested runs, and every band of the chosen range. The bench
now reads:
- Range and band at vmid: the end bands of every range, then a bracketing
  search in the chosen range, three bands a round, one deck each. Sixteen
  bands take two rounds.
- I_cp: a pilot code at vmid gives the DAC's unit, the fitted K_vco and the
  filter give the current for a 4 MHz bandwidth, and six codes about the
  predicted one are read at the lock vctrl. Where the choice sits at an edge
  of the six, the unit is taken again from that code and six more are read.
- The divider: one run, in which a tester in d_cosim moves p from 9 to 10 at
  1.5 to 5.5 clk periods before the end of five successive cycles, beside the
  oscillator table at vmid. Its clk period, against the band search's, also
  corrects the transistor runs' start vctrl, which replaces the second
  transistor pre-run. The correction needs the divider deck on the transistor
  runs' own method and tolerances (trap, reltol 1e-4): at tt the ring ran
  0.15 % faster there than in the oscillator fit, and the first pre-run of
  commit 922f587 missed by exactly that (+0.1545 %), while the divider run at
  those tolerances read +0.162 % at vmid (commit a016711's deck, run alone).

A longer step limit for the settling run was tried and failed at 4, 5 and
6 ps (see the note on the settling run's step limit), so it stays at 3 ps.
The bench's wall time is then the fits, the settling run's start point and
pre-run, and the settling run itself, one after the other; the transistor
runs finish a few minutes earlier beside it.

## Measured on commit 922f587

`signoff sim signoff/dtcpll.toml loop --corner tt`, 21 December 2026, on
the code of commit a9b9602 (922f587 adds a note). The machine carried the
other helpers' benches, at a load of 5 to 7 on eight cores.

| stage | time |
|---|---|
| fits | 3.6 min |
| settling run, 99 cycles at 3 ps | 13.43 s a cycle |
| transistor pre-runs | 2 (the divider's correction on Gear missed by 0.15 %) |
| paired runs, 13 cycles at 2 ps | 54.6 and 53.3 s a cycle |
| bench | 26.5 min wall, 60.7 core-minutes |

Figures: `locked` 1 (final mean -7.06 ps after an 87.51 ps step, spread
1.55 ps, drift 0.090 ps a cycle), `step_err_pct` 6.91, `count_ok` 1, `sign_ok`
1 (the pair's difference from 40.00 to 23.83 ps, vctrl 1.476 mV apart),
`start_error_pct` -0.0007, both paired runs' own period -0.0010 % off
1/8.000 GHz before their steps, `power_mw` 4.072. Fit: range 1, band 3,
vctrl 0.3593 V, K_vco 3.367 GHz/V, I_cp code 32 (59.19 uA), DTC LSB
1.217 ps, line 0.34673 V.

The aim of 25 minutes a corner is missed by about 2 minutes at this load,
and the aim of 40 core-minutes by 20: the settling run (22 minutes) and the
two paired runs (12 minutes each) alone cost about 46 core-minutes at the
step limits the blocks allow. With one pre-run (commit a016711) the corner
costs about 4 core-minutes less.

## ff on commit a016711

`signoff sim signoff/dtcpll.toml loop --corner ff`, at a load of about 6.
The fits took 4.0 minutes and the single transistor pre-run started within
-0.0057 % (the divider run's correction). The bench ended after 21.1 minutes
(28.0 core-minutes) without a loop figure: the settling pre-run stopped at
3 ps and at 2 ps, and the +20 ps paired run stopped at 8.837 ns, each about
105 to 113 ps after an edge in the sampler (see the note on the closed loop
at ff). The 2 ps retry of the settling decks was dropped afterwards (commit
acde1ab).

## ss on commit 7cb4685

`signoff sim signoff/dtcpll.toml loop --corner ss`, at a load of about 6.

| stage | time |
|---|---|
| fits | 3.1 min |
| settling run, 99 cycles at 3 ps | 12.22 s a cycle |
| transistor pre-runs | 2 (the first at +0.0263 %, the divider run's correction from about 0.24 %) |
| paired runs, 13 cycles at 2 ps | 46.5 and 45.7 s a cycle |
| bench | 24.4 min wall, 53.5 core-minutes |

Figures: `locked` 1 (final mean -4.50 ps after an 87.57 ps step, spread
2.76 ps, drift 0.032 ps a cycle), `step_err_pct` 7.27, `count_ok` 1,
`sign_ok` 1 (the pair's difference from 39.99 to 25.48 ps, vctrl 1.820 mV
apart), `start_error_pct` 0.0004, both paired runs' own period 0.0021 % off
before their steps, `power_mw` 3.808. Fit: range 3, band 0, vctrl 0.3980 V,
K_vco 2.749 GHz/V, I_cp code 41 (60.21 uA), DTC LSB 1.735 ps.

## After the ff cure and the 80-cycle settling run

`signoff sim signoff/dtcpll.toml loop --corner X` on commit b77b70a (the
settling run cut to 80 cycles, the divider fit first in the fits, the ff
all-transistor decks at 1e-16 C), one corner at a time, 21 December 2026
(ss with only notes and the bench's comment in signoff/dtcpll.toml changed since).

| | tt | ff | tt, check run of a44209f | ff, check run of a44209f |
|---|---|---|---|---|
| machine load | 1.7 to 5.5 | 4.5 to 11.6, mostly 7 to 8 | about 14 | about 14 |
| fits | 2.3 min | 5.4 min | 7.9 min | 8.6 min |
| settling run, a cycle | 8.26 s | 17.05 s | 28.88 s | 30.70 s |
| paired runs, a cycle | 27.3 and 27.9 s | 170 and 172 s | 99.9 and 102.3 s | stopped |
| bench | 14.5 min, 32.5 core-minutes | 57.3 min, 117.5 core-minutes | 57.6 min, 69.7 core-minutes | 63.6 min, 101.2 core-minutes |

Every loop row was met at both corners. At tt the fit, the transistor
pre-run, the paired runs' figures and `power_mw` are the check run's to the
digit (`count_ok` 1, `sign_ok` 1 with the pair's difference from 40.00 to
23.75 ps and vctrl 1696 uV apart, `start_error_pct` -0.0112, 3.300 mW); the
settling run gave `locked` 1 (mean -6.88 ps, spread 1.53 ps, drift 0.056 ps
a cycle) and `step_err_pct` 7.18, as judging the check run's own edges on
80 cycles had given (see the note on the settling run's length).

At ss (load 3.9 to 6.8) the bench took 12.4 minutes and 27.8 core-minutes
with two transistor pre-runs, as in the check run. Its paired runs gave the
check run's figures to the digit (`count_ok` 1, `sign_ok` 1 with the pair's
difference from 40.00 to 25.49 ps and vctrl 1962 uV apart, `start_error_pct`
-0.0007, 3.988 mW), and the settling run `locked` 1 (mean -5.47 ps, spread
1.65 ps, drift 0.019 ps a cycle) and `step_err_pct` 8.13, at 7.34 s a cycle.

The tt and ss benches meet the aim of 40 core-minutes and 25 minutes on a
quiet machine. The ff bench misses both: its transistor path (a 13 ns pre-run and
two 44.6 ns paired runs at 1e-16 C) took about 52 of its 57 minutes and
most of its core-minutes, because the tolerance that lets the +20 ps run
through costs those decks about 1.7 times their CPU time (see the note on
the +20 ps run's stop at ff). At CI's load of 14 the ff bench would take
about 100 minutes, scaled from the settling run's cost a cycle (30.7 s
against 17.05 s). Breakpoints across the sampler's clock edge, tried once at
1e-15 C, are the lever left for ff.

The fits no longer start the DTC fit at once: it held a slot that the range
decks and then the divider run waited for, and the divider run is the fits'
longest part. At ff the divider run now starts as soon as the band is read
(19:42:53, right after `line_held`) and the fits took 5.4 minutes at a load
of about 10, against 8.6 at 14.
