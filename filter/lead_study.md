<!-- Study of 2026-12-16 on the tree of commit 70f2342 (before the OTA's CF1/CF4 and the absorbed pin capacitances); ideal series R, scratch scripts under run/lead/ not kept. Why a fixed phase-lead resistor was not taken. -->
# Phase-lead compensation of the integrators (series R with each integrating cap): study

Figures from commit 70f2342 (the tree the study ran on; the study was recorded by commit af0b5e6), by the
commands below. Nothing in the design was changed by the study; its files were under `run/lead/` (not kept).
HL_JOBS=2 throughout; never more than 2 ngspice processes.

## Commands

```
# hand stages (make SET=ci hand fails: ota/hand.tcl needs sqlaw at the full set, and the
# make 'devices' prerequisite re-runs sqlaw with SET=ci, so the stages were run directly)
tclsh devices/sqlaw.tcl -set full -seeds 5
tclsh ota/hand.tcl; tclsh filter/hand.tcl -point hand -out run/filter/hand/hand.res
tclsh tuning/hand.tcl; tclsh filter/noise.tcl
# schematic OTA + filter
tclsh ota/bench.tcl -set "tt_27_1.80 ss_125_1.71 ff_-40_1.89 tt_-40_1.80 ss_27_1.80"
tclsh filter/bench.tcl -set "<same list>"          # -> run/filter/sch/ac.res, run/netlist/sub/filter.spice
# extracted OTA + filter from the committed ota/ota.mag and filter/filter.mag (C + coupling,
# lib/signoff.tcl signoff::pex, as in tests/cases/filter_pex_test.tcl): run/lead/pex.tcl
tclsh run/lead/pex.tcl                             # -> run/lead/pexnet/{ota,filter}.spice
tclsh ota/bench.tcl -set ci -view pex -netlist run/lead/pexnet/ota.spice
# tau sweeps (study netlists run/lead/<view>/filter_tau<N>.spice)
run/lead/sweep.sh sch run/netlist/sub/filter.spice "<points>"                                   # mk_lead.tcl
GEN=run/lead/mk_lead_pex.tcl run/lead/sweep.sh pex run/lead/pexnet/filter.spice ci   # one R per MIM unit cell
# stability check: 30 us transient, 10 mV input step at 0.2 us, tuned Vcn/Vcp
run/lead/tran/runall.sh "<view> <tau> <point>" ...
# resistor sizing with the kit models (ngspice op)
tclsh run/lead/res/size.tcl
```

Study netlists: `mk_lead.tcl` puts an ideal R = tau/C between the driving node and each cap
(grounded: node-R-C-vss; floating C2/C4: R in series, on the first terminal), dummy XCD untouched.
`mk_lead_pex.tcl` puts R = tau/Cunit in series with each of the 341 extracted MIM unit cells
(so the parallel units give tau/C per capacitor). C from the kit model: 16.018 fF per 2.68 um unit (same figure as filter/draw.tcl).

## OTA figures (ota.res)

| view | point | vcn (V) | vcp (V) | np_err | phase_24 (deg) |
|---|---|---|---|---|---|
| sch | tt_27_1.80 | 1.49193 | 0.314858 | 0.00508647 | 4.58811 |
| sch | ss_125_1.71 | 1.37162 | 0.348971 | 0.0200147 | 3.87676 |
| sch | ff_-40_1.89 | 1.53973 | 0.343005 | 0.0143365 | 4.7314 |
| sch | ss_27_1.80 | 1.65885 | 0.17428 | 0.029496 | 12.7475 |
| sch | tt_-40_1.80 | none | 0.12993 | 0.619424 | 23.9941 |
| pex | tt_27_1.80 | 1.49155 | 0.315423 | 0.0052712 | 11.1481 |
| pex | ss_125_1.71 | 1.37122 | 0.349957 | 0.0203739 | 9.13936 |
| pex | ff_-40_1.89 | 1.5393 | 0.343469 | 0.0144432 | 11.4998 |

tt_-40_1.80 (schematic): the OTA bench finds no Vcn (GmN never reaches the target in 0.8..VDD),
so the filter bench cannot run that point ("no vcn/vcp"). **Not covered.**
The extracted OTA made here from the committed .mag gives phase_24 = 11.1 deg at tt (the requirement quotes ~15 deg).

## Filter AC figures vs tau (filter/bench.tcl; spec: ripple <= 0.3 dB, stop >= 40 dB, f3db 1.9..2.1 MHz, gain_pb -6.32..-5.72 dB)

#### sch tt_27_1.80

| tau (ns) | gain_pb (dB) | ripple (dB) | f3db (MHz) | stop (dB) |
|---|---|---|---|---|
| 0 | -6.481 | 9.537 | 2.764 | 37.16 |
| 2 | -6.482 | 3.903 | 2.715 | 41.53 |
| 3 | -6.483 | 2.15 | 2.680 | 43.78 |
| 4 | -6.483 | 0.8401 | 2.636 | 44.15 |
| 5 | -6.484 | 0.2744 | 2.582 | 41.97 |
| 6 | -6.485 | 1.058 | 2.516 | 37.29 |
| 8 | -6.486 | 1.845 | 2.339 | 27.66 |
| 10 | -6.487 | 2.09 | 2.138 | 19.15 |
| 12 | -6.489 | 2.189 | 1.970 | 13.95 |
| 15 | -6.49 | 2.326 | 1.781 | 10.02 |
| 18 | -6.492 | 2.328 | 1.638 | 8.535 |

#### sch ss_125_1.71

| tau (ns) | gain_pb (dB) | ripple (dB) | f3db (MHz) | stop (dB) |
|---|---|---|---|---|
| 0 | -6.486 | 5.6 | 2.419 | 39.75 |
| 2 | -6.488 | 2.116 | 2.367 | 43.8 |
| 3 | -6.488 | 0.9357 | 2.332 | 44.15 |
| 4 | -6.489 | 0.162 | 2.290 | 44.29 |
| 5 | -6.49 | 0.8268 | 2.239 | 39.32 |
| 6 | -6.491 | 1.389 | 2.178 | 35.15 |
| 8 | -6.492 | 1.99 | 2.027 | 25.29 |
| 10 | -6.493 | 2.181 | 1.868 | 18.31 |
| 12 | -6.495 | 2.205 | 1.736 | 13.98 |
| 15 | -6.497 | 2.275 | 1.583 | 10.37 |
| 18 | -6.499 | 2.373 | 1.466 | 8.644 |

#### sch ff_-40_1.89

| tau (ns) | gain_pb (dB) | ripple (dB) | f3db (MHz) | stop (dB) |
|---|---|---|---|---|
| 0 | -6.538 | 10.6 | 3.007 | 36.82 |
| 2 | -6.539 | 4.137 | 2.952 | 40.79 |
| 3 | -6.54 | 2.225 | 2.911 | 43.62 |
| 4 | -6.54 | 0.8137 | 2.860 | 44.02 |
| 5 | -6.541 | 0.3675 | 2.796 | 41.37 |
| 6 | -6.542 | 1.11 | 2.715 | 36.79 |
| 8 | -6.543 | 1.923 | 2.502 | 26.14 |
| 10 | -6.544 | 2.176 | 2.272 | 17.24 |
| 12 | -6.545 | 2.208 | 2.088 | 12.7 |
| 15 | -6.547 | 2.288 | 1.882 | 9.454 |
| 18 | -6.549 | 2.369 | 1.727 | 7.952 |

#### sch ss_27_1.80

| tau (ns) | gain_pb (dB) | ripple (dB) | f3db (MHz) | stop (dB) |
|---|---|---|---|---|
| 0 | -6.398 | 6.891 | 2.934 | 27.38 |
| 2 | -6.399 | 7.273 | 2.943 | 29.88 |
| 3 | -6.4 | 7.909 | 2.949 | 30.94 |
| 4 | -6.4 | 9.069 | 2.956 | 32.04 |
| 5 | -6.401 | 10.97 | 2.963 | 33.18 |
| 6 | -6.402 | 14.23 | 2.968 | 34.38 |
| 8 | -6.403 | 22.27 | 2.971 | 37.49 |
| 10 | -6.404 | 9.159 | 2.959 | 40.22 |
| 12 | -6.405 | 3.608 | 2.923 | 44.33 |
| 15 | -6.407 | 0.4771 | 2.799 | 43.58 |
| 18 | -6.409 | 1.915 | 2.536 | 26.51 |
| 20 | -6.41 | 2.19 | 2.321 | 17.65 |
| 25 | -6.413 | 2.32 | 1.941 | 9.373 |

#### pex tt_27_1.80

| tau (ns) | gain_pb (dB) | ripple (dB) | f3db (MHz) | stop (dB) |
|---|---|---|---|---|
| 0 | -6.476 | 15.42 | 1.943 | 35.7 |
| 2 | -6.478 | 24.61 | 1.942 | 37.3 |
| 4 | -6.479 | 23.83 | 1.940 | 39.04 |
| 6 | -6.48 | 14.14 | 1.936 | 40.39 |
| 8 | -6.482 | 9.165 | 1.929 | 42.71 |
| 10 | -6.483 | 6.308 | 1.920 | 44.36 |
| 12 | -6.484 | 4.06 | 1.907 | 44.6 |
| 15 | -6.486 | 1.707 | 1.880 | 44.86 |
| 18 | -6.488 | 0.1853 | 1.839 | 39.06 |
| 20 | -6.489 | 0.8232 | 1.804 | 34.43 |
| 25 | -6.493 | 1.877 | 1.674 | 25.05 |

#### pex ss_125_1.71

| tau (ns) | gain_pb (dB) | ripple (dB) | f3db (MHz) | stop (dB) |
|---|---|---|---|---|
| 0 | -6.508 | 17.51 | 1.720 | 38.71 |
| 2 | -6.51 | 12.3 | 1.714 | 40.63 |
| 4 | -6.511 | 8.75 | 1.706 | 42.15 |
| 6 | -6.513 | 6.036 | 1.697 | 44.38 |
| 8 | -6.514 | 4.103 | 1.684 | 44.64 |
| 10 | -6.516 | 2.547 | 1.669 | 44.84 |
| 12 | -6.517 | 1.342 | 1.650 | 43.58 |
| 15 | -6.519 | 0.2069 | 1.613 | 39.62 |
| 18 | -6.522 | 1.143 | 1.564 | 33.36 |
| 20 | -6.523 | 1.597 | 1.523 | 30.06 |
| 25 | -6.527 | 2.079 | 1.398 | 20.72 |

#### pex ff_-40_1.89

| tau (ns) | gain_pb (dB) | ripple (dB) | f3db (MHz) | stop (dB) |
|---|---|---|---|---|
| 0 | -6.535 | 13.26 | 2.102 | 34.95 |
| 2 | -6.536 | 18.3 | 2.103 | 36.57 |
| 4 | -6.537 | 42.01 | 2.102 | 38.31 |
| 6 | -6.538 | 17.01 | 2.099 | 39.65 |
| 8 | -6.539 | 10.8 | 2.093 | 41.91 |
| 10 | -6.541 | 7.05 | 2.084 | 44.22 |
| 12 | -6.542 | 4.519 | 2.071 | 44.47 |
| 15 | -6.544 | 1.87 | 2.042 | 44.75 |
| 18 | -6.545 | 0.2089 | 1.997 | 38.73 |
| 20 | -6.547 | 0.8417 | 1.956 | 33.99 |
| 25 | -6.55 | 1.962 | 1.805 | 23.51 |

(sch ss_27_1.80 at tau = 20 ns: from run/lead/sch/tau20.log.)

## Stability check (transient step response; peak-to-peak of v(out)-v(vref) in 5-10 us and 25-30 us)

The AC bench can't see instability, so the big AC peaks were checked in the time domain:

| view | point | tau (ns) | pp 5-10 us | pp 25-30 us | verdict |
|---|---|---|---|---|---|
| sch | tt_27_1.80 | 0 | 158 uV | 8 nV | stable |
| sch | tt_27_1.80 | 5 | 0.28 uV | 7 nV | stable |
| sch | ff_-40_1.89 | 0 | 194 uV | 8 nV | stable |
| sch | ss_27_1.80 | 0 | 366 mV | 366 mV | **oscillates** (limit cycle) |
| sch | ss_27_1.80 | 5 | 244 mV | 244 mV | **oscillates** |
| sch | ss_27_1.80 | 10 | 235 uV | 35 nV | stable |
| sch | ss_27_1.80 | 15 / 18 | 0.31 / 0.17 uV | 20 nV | stable |
| pex | tt_27_1.80 | 0 | 39 mV | 362 mV | **oscillates** (grows; ~1.45 MHz) |
| pex | tt_27_1.80 | 2 | 8.2 mV | 150 mV | **oscillates** |
| pex | tt_27_1.80 | 4 | 2.0 mV | 1.0 mV | barely stable (slow decay) |
| pex | tt_27_1.80 | 6 / 8 / 12 / 15 / 18 | 868 / 377 / 67 / 18 / 4.6 uV | <= 15 uV | stable |
| pex | ss_125_1.71 | 0 | 1.4 mV | 0.19 mV | stable, lightly damped |
| pex | ss_125_1.71 | 15 | 9.3 uV | 0 | stable |
| pex | ff_-40_1.89 | 0 | 181 mV | 368 mV | **oscillates** |
| pex | ff_-40_1.89 | 18 | 2.7 uV | 0 | stable |

So the AC "ripple" at these points is **not** a passband ripple: the extracted filter at tt_27 and
ff_-40, and the schematic at ss_27 (tau <= 5 ns), are unstable. At those points the AC figures
(15.4 dB pex tt, 13.3 dB pex ff, 6.9 dB sch ss_27, the 24..42 dB values at small tau) are
small-signal answers around an operating point the circuit doesn't hold.

## Best tau per point (minimum ripple on the grid)

| view | point | phase_24 (deg) | tau_min-ripple (ns) | ripple (dB) | f3db (MHz) | stop (dB) |
|---|---|---|---|---|---|---|
| sch | tt_27_1.80 | 4.59 | 5 | 0.274 | 2.582 | 41.97 |
| sch | ss_125_1.71 | 3.88 | 4 | 0.162 | 2.290 | 44.29 |
| sch | ff_-40_1.89 | 4.73 | 5 | 0.368 | 2.796 | 41.37 |
| sch | ss_27_1.80 | 12.75 | 15 | 0.477 | 2.799 | 43.58 |
| pex | tt_27_1.80 | 11.15 | 18 | 0.185 | 1.839 | 39.06 |
| pex | ss_125_1.71 | 9.14 | 15 | 0.207 | 1.613 | 39.62 |
| pex | ff_-40_1.89 | 11.50 | 18 | 0.209 | 1.997 | 38.73 |

Observations:
* In the schematic the optimum tracks the OTA's own excess delay: phase_24/(360 x 2.4 MHz) =
  5.3 / 4.5 / 5.5 / 14.8 ns against optima of 5 / 4 / 5 / 15 ns. For the extracted filter it is larger
  (18 ns vs 12.9 ns from phase_24 at tt), presumably because extraction adds more than the OTA's own excess phase.
* **One fixed tau doesn't cover PVT.** Schematic: tau = 5 ns gives <= 0.83 dB at tt/ss_125/ff_-40,
  but ss_27 still oscillates at 5 ns and needs ~15 ns; at 15 ns the other three points are
  over-compensated (ripple 2.3 dB, stop ~10 dB, f3db -35 %). The schematic optimum (5 ns) and the
  extracted optimum (15-18 ns) are a factor ~3.5 apart, so a value chosen on the schematic would
  leave the extracted filter unstable at tt. phase_24 over the full PVT set spans 1.7..30 deg
  (requirement), i.e. ~2..35 ns: a fixed passive lead can't track it. Either the lead has to be made to track
  the OTA (e.g. an R made from a MOS in triode controlled with Vcn/Vcp), or the OTA's excess phase
  has to be made smaller and steadier first.
* Over-compensation costs stopband quickly (stop falls below 40 dB about 1-3 ns past the optimum) and
  lowers f3db. At the pex optima, stop is 38.7..39.6 dB (< 40 dB spec), and f3db is 1.61..2.00 MHz
  (ss_125 pex is below the 1.9 MHz limit). The schematic f3db at the optima is 2.24..2.80 MHz (above 2.1).
* gain_pb (-6.48..-6.55 dB) doesn't depend on tau and is outside the -6.32..-5.72 dB spec at every point.

## Capacitors and resistor values

C per capacitor = units x 16.018 fF (kit MIM model, tt; all process sections use cap nominal):

| cap | nodes | units | C (fF) | R @ tau=5 ns (kOhm) | R @ tau=18 ns (kOhm) |
|---|---|---|---|---|---|
| C1 | n1-vss | 46 | 736.8 | 6.79 | 24.43 |
| C2 | n1-n3 | 22 | 352.4 | 14.19 | 51.08 |
| C3 | n3-vss | 90 | 1441.6 | 3.47 | 12.49 |
| C4 | out-n3 | 8 | 128.1 | 39.03 | 140.52 |
| C5 | out-vss | 56 | 897.0 | 5.57 | 20.07 |
| CL2 | nL2-vss | 52 | 832.9 | 6.00 | 21.61 |
| CL4 | nL4-vss | 67 | 1073.2 | 4.66 | 16.77 |

Sheet resistance (kit, combined/continuous/parameters_res_{nom,high,low}.spice):
res_high_po 325 Ohm/sq (+45 / -48 at the hh / ll corners), res_xhigh_po 2000 Ohm/sq (+/-300).
Lengths found with the kit models in ngspice (op at tt 27 C, head resistance included;
run/lead/res/size.log). The hh / ll columns are the resistance-corner sections:

    tau=18 ns  xhigh_po w=0.69
      C1   R=  24.43 k  L=   7.75 um  tt27   24.45 k  ll   20.78 k  hh   28.11 k  -40C   24.44 k  125C   24.41 k
      C2   R=  51.08 k  L=  16.19 um  tt27   51.07 k  ll   43.41 k  hh   58.73 k  -40C   51.06 k  125C   51.04 k
      C3   R=  12.49 k  L=   3.96 um  tt27   12.49 k  ll   10.62 k  hh   14.36 k  -40C   12.48 k  125C   12.46 k
      C4   R= 140.52 k  L=  44.54 um  tt27  140.50 k  ll  119.43 k  hh  161.57 k  -40C  140.50 k  125C  140.47 k
      C5   R=  20.07 k  L=   6.36 um  tt27   20.06 k  ll   17.06 k  hh   23.06 k  -40C   20.06 k  125C   20.03 k
      CL2  R=  21.61 k  L=   6.85 um  tt27   21.61 k  ll   18.37 k  hh   24.84 k  -40C   21.60 k  125C   21.57 k
      CL4  R=  16.77 k  L=   5.32 um  tt27   16.78 k  ll   14.27 k  hh   19.29 k  -40C   16.77 k  125C   16.75 k

    tau=18 ns  high_po w=0.69
      C1   R=  24.43 k  L=  50.75 um  tt27   24.43 k  ll   20.83 k  hh   27.80 k  -40C   23.74 k  125C   25.90 k
      C2   R=  51.08 k  L= 107.34 um  tt27   51.08 k  ll   43.55 k  hh   58.15 k  -40C   49.64 k  125C   54.19 k
      C3   R=  12.49 k  L=  25.40 um  tt27   12.49 k  ll   10.65 k  hh   14.21 k  -40C   12.14 k  125C   13.23 k
      C4   R= 140.52 k  L= 297.23 um  tt27  140.51 k  ll  119.77 k  hh  159.96 k  -40C  136.52 k  125C  149.12 k
      C5   R=  20.07 k  L=  41.49 um  tt27   20.07 k  ll   17.11 k  hh   22.84 k  -40C   19.51 k  125C   21.27 k
      CL2  R=  21.61 k  L=  44.77 um  tt27   21.61 k  ll   18.43 k  hh   24.60 k  -40C   21.01 k  125C   22.91 k
      CL4  R=  16.77 k  L=  34.50 um  tt27   16.77 k  ll   14.31 k  hh   19.09 k  -40C   16.31 k  125C   17.78 k

    tau=5 ns  xhigh_po w=0.69
      C1   R=   6.79 k  L=   2.15 um  tt27    6.78 k  ll    5.77 k  hh    7.79 k  -40C    6.77 k  125C    6.75 k
      C2   R=  14.19 k  L=   4.50 um  tt27   14.19 k  ll   12.07 k  hh   16.32 k  -40C   14.19 k  125C   14.16 k
      C3   R=   3.47 k  L=   1.10 um  tt27    3.47 k  ll    2.95 k  hh    3.98 k  -40C    3.46 k  125C    3.44 k
      C4   R=  39.03 k  L=  12.37 um  tt27   39.02 k  ll   33.17 k  hh   44.87 k  -40C   39.01 k  125C   38.99 k
      C5   R=   5.57 k  L=   1.77 um  tt27    5.58 k  ll    4.75 k  hh    6.41 k  -40C    5.58 k  125C    5.55 k
      CL2  R=   6.00 k  L=   1.90 um  tt27    5.99 k  ll    5.10 k  hh    6.88 k  -40C    5.99 k  125C    5.96 k
      CL4  R=   4.66 k  L=   1.48 um  tt27    4.67 k  ll    3.97 k  hh    5.36 k  -40C    4.66 k  125C    4.63 k

(full table including high_po and w = 0.35 at both taus: run/lead/res/size.log)

Practicality:
* Values (3.5..140 kOhm) are easy. **res_xhigh_po w = 0.69 um** (2 kOhm/sq) gives 4..45 um at
  tau = 18 ns and 1.1..12.4 um at tau = 5 ns. At tau = 5 ns the short ones (C3 1.1 um, CL4 1.5 um,
  C5 1.8 um) are dominated by the contact heads, so match and tolerance are poor; for those use
  res_high_po w = 0.69 (6..29 um at 5 ns; 25..107 um for C1..CL4 at 18 ns, 297 um for C4 at 18 ns), or
  make C4's resistor xhigh_po. The picks: tau = 18 ns: xhigh_po w = 0.69 with the lengths above
  (C4 44.5 um as a 2-3 leg serpentine); tau = 5 ns: high_po w = 0.69 (C4 81.8 um serpentine).
  Lengths under ~1 um at w = 0.35 (xhigh) aren't sensible.
* Tolerance: R moves about +/-15 % (ll..hh: 0.85..1.15) and the MIM moves about +/-11 % too,
  independently, so tau moves by roughly +/-25 %. The schematic ripple-vs-tau curve goes from
  0.27 dB at 5 ns to 0.84 dB at 4 ns and 1.06 dB at 6 ns, so that spread alone is enough to miss
  0.3 dB. Temperature:
  high_po changes -2.7 % / +5.9 % at -40 / 125 C. The xhigh_po model as simulated barely moves
  with temperature (<0.5 %), although its .model declares tc1 = -2.47e-3/K; this wasn't checked further.
* Parasitics that ideal R omits: the poly-to-substrate capacitance (p2ps, in the kit model) on the
  node side, and for C2/C4 an R in the floating branch. Neither was simulated here (ideal R only).

## Not done / caveats
* tt_-40_1.80: no tuning voltages from the OTA bench (vcn not found), so no filter figures.
* Extraction came from the committed ota.mag/filter.mag (signoff::pex, C + coupling, no R); the
  full `make filter-layout` sign-off (DRC/LVS) wasn't re-run.
* Ripple/f3db use the bench's own definitions (fp = f3db x 0.912); at unstable points they don't mean anything.
* Only an ideal R was used; the grid was 0,2,3,4,5,6,8,10,12,15,18 (+20,25) ns, so the optima are only as fine as that grid.
