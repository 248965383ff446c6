# Study: where the extracted filter's cutoff and stopband come from (filter-level parasitics)

Study of 2026-12-16. Every figure below was produced by the command given with it, on the tree of
the commit named with each section (the commit that recorded those figures); nothing in the design
was changed by this study.

## Question

The extracted filter passes its cutoff row at typical (f3db 2.042 MHz, filter_pex_test) while
the schematic filter shows no notches (stopband 8.9 dB, ripple 2.3 dB). filter/hand.tcl absorbs
only the extracted OTA's pin capacitances (cin 68 fF, cout 69 fF per pin) and designs for
Gm = 10 uA/V. Is the typical cutoff right for the right reasons?

## 1. The OTA alone does not explain the extracted filter

Figures from commit f6a7e3e (sections 1-3). `filter/bench.tcl -view bpex` on filter/filter.sch with
the schematic OTA subcircuit replaced by the extracted OTA (run/ota/pex/ota.spice, no filter-level
wiring), both at the extracted OTA bench's tuning (vcn 1.4916 V, vcp 0.3154 V at tt_27_1.80):

| netlist | gain dB | ripple dB | f3db MHz | stop dB |
|---|---|---|---|---|
| filter.sch + extracted OTA (bpex) | -6.485 | 0.673 | 2.690 | 35.97 |
| extracted filter block (pex)       | -6.487 | 0.468 | 2.042 | 41.28 |

The filter with the extracted OTAs runs 35 % fast; the filter block's own wiring brings it back.

## 2. Two errors that cancel at typical

- Gm. The OTA bench tunes the chord over 0..Vb to 10 uA/V (what the loops force, fclk*Csc at
  10 MHz); the small-signal Gm at the signal ground is then 13.29 uA/V (schematic) and
  13.30 uA/V (extracted) at tt. The ladder integrates with the small-signal Gm, so a ladder
  sized for 10 uA/V runs about 33 % fast.
- Wiring (figures from commit f6a7e3e). `tclsh filter/parasitics.tcl` sums the extracted filter's C
  elements per signal node (everything else counted as AC ground). Per node, in fF, against what
  filter/hand.tcl absorbs (OTA pins x 68/69 fF, which already hold the OTA-internal wiring at the
  pins, 34-65 fF):

  | node | wiring to ground | hand absorbs (pins) |
  |---|---|---|
  | n1  | 390.0 | 274 (2 in + 2 out) |
  | n3  | 603.8 | 205 (2 in + 1 out) |
  | nL2 | 360.7 | 205 |
  | nL4 | 344.1 | 205 |
  | out | 417.5 | 274 |

  plus the device pin capacitances (gate and junction, in the models: 37.8 fF per OTA input and
  2.45 fF per output, schematic OTA bench at tt). Couplings between signal nodes: n1-n3 55.9 fF
  (beside C2 = 352 fF), n3-out 40.2 fF (beside C4 = 128 fF), nL2-nL4 28.2 fF, n1-in 23.7 fF,
  n3-nL4 11.3 fF, the rest below 8 fF. So every node carries 150-400 fF the hand analysis does
  not hold, which slows the ladder by about as much as the Gm makes it fast.

## 3. A parasitic-aware sizing, tried and not kept

Figures from commit f6a7e3e. filter/hand.tcl was changed (not committed) to design for the
small-signal Gm (13.3 uA/V), to absorb each node's whole wiring (ground plus the diagonal part of
its couplings) and the OTA device pin capacitances, and to put the remaining couplings into its
rounded response. Two iterations of hand -> draw -> caparray -> filter layout (both DRC decks 0, LVS
unique match each time) -> extraction -> AC at tt:

| units C1 C2 C3 C4 C5 CL2 CL4 | hand f3db / stop | extracted gain / ripple / f3db / stop |
|---|---|---|---|
| 28 22 78 8 40 40 54 (committed) | 1.989 MHz / 44.6 dB (old hand) | -6.487 / 0.468 / 2.042 / 41.28 |
| 32 26 78 8 44 42 62 | - | -6.486 / 0.562 / 1.933 / 39.48 |
| 30 26 76 8 42 42 56 | 1.963 MHz / 39.3 dB | -6.487 / 0.480 / 1.990 / 36.32 |

It did not converge: filter/caparray.tcl packs the array anew for each set of counts, and the
per-node wiring moved by up to 52 fF (n1 373 -> 425 fF) and 75 fF (nL4 419 -> 345 fF) between
iterations, more than one unit pair (32 fF), while the stopband edge needs the C2*CL2 and C4*CL4
products to well under 1 %.

An ideal-element model (VCCS OTAs of 13.3 uA/V, the 30/26/76/8/42/42/56 units as ideal C, the
extracted couplings as ideal C; in /tmp only, not a block) gives f3db 1.961 MHz, ripple 0.106 dB,
stop 39.31 dB; the same without the nL2-nL4 coupling alone gives 2.010 MHz and 44.24 dB: that one
28 fF coupling between the two inductor nodes costs about 5 dB of stopband. With Gm*Rout = 52
(ota.gm_rout at tt) on every OTA output the same model gives gain -6.61 dB and ripple 0.65 dB:
the ripple row's failure on the extracted filter is the OTA's output resistance (issue 3).

## 4. Where the couplings between the OTA inputs come from

Each large coupling joins the two inputs of one OTA: in-n1 (OTA1), n1-n3 (OTA2), nL2-nL4
(OTA4), n3-out (OTA5). Copies of filter/filter.mag extracted the same way (C + coupling) with
parts removed (figures from commit 90f7e54):

| what is extracted | nL2-nL4 | in-n1 | n1-n3 | n3-out (fF) |
|---|---|---|---|---|
| the block's own wiring only (channel buses and runs, no instances) | 7.3 | 6.8 | 13.6 | 8.4 |
| one OTA instance alone (xota4), no wiring | 0 (no element between its v1 and v2) | | | |
| xota4 and the block's wiring | 23.9 | 6.8 | 13.6 | 8.4 |
| the seven OTAs and the wiring, no array | 23.9 | 23.7 | 30.2 | 25.0 |
| the whole block | 28.2 | 23.7 | 55.9 | 40.2 |

The source: in ota/ota.mag the v1 track ends at mid-width (16-231 um, y 28.9-29.3) half a
micrometre below the v2 track (242-443 um, y 29.8-30.2); the block's met3 run out of v1 starts
at the v1 track's end and so lies beside v2 for ~210 um. A variant of filter/layout.tcl that
takes v1 from its track's end up to met4 over the OTA's vdd track (an AC ground) and back down
past the v2 track's end (both DRC decks 0, LVS unique match) extracted (figures from commit
9a809f9; the variant was not kept):

| | nL2-nL4 | in-n1 | n1-n3 | n3-out (fF) | AC at tt: gain / ripple / f3db / stop |
|---|---|---|---|---|---|
| committed block | 28.2 | 23.7 | 55.9 | 40.2 | -6.487 dB / 0.468 dB / 2.042 MHz / 41.28 dB |
| v1 over met4 | 11.9 | 7.3 | 39.6 | 23.9 | -6.487 dB / 0.498 dB / 2.119 MHz / 34.26 dB |

The couplings fall as expected, but the stopband falls 7 dB: C4 (8 units, 128 fF) was being
completed by its 40 fF coupling to 168 fF against the ideal 163 fF, and loses 16 fF of it. With
even unit counts (32 fF steps) C4 cannot be re-sized closer than about 10 %. Not kept: the
variant needs the re-sizing of section 3 and a finer C4 (an odd count at the array's centre
site, or a smaller unit for C2/C4). (A first attempt at this variant read unchanged couplings:
lib/assemble.tcl then built a block written outside its folder on top of the committed
filter.mag found on Magic's search path, which kept the old run; fixed by commit a3ae237.)

## 5. The extraction counts part of every MIM twice

Figures from commit f52f3fe. A bare kit cap_mim_m3_1 of 22.2 x 22.2 um (magic::gencell, extracted
with the options of lib/signoff.tcl's C + coupling extraction) comes out as the device (0.999 pF by
the model) plus a 43.9 fF capacitor between its own two plates. The generator's cell puts a
mimcapcontact of 21.8 x 21.8 um (met4 over capm) on the plate, and Magic's sky130A tech has one
met4-over-met3 overlap coefficient, 84.03 aF/um2, with no exception where capm lies between: 475 um2
x 84 aF = 39.9 fF of the 43.9 fF. Across that area capm, tied to met4, sits between met4 and met3,
so that part cannot be a capacitance of its own; the model's area and edge terms already hold the
plate capacitance. The same shows as 0.85 fF on each 16 fF unit of the filter array (5.3 %) and, in
the extracted ntune, in the 87.8 fF between the switched capacitor's plates cl and cr (Csc 0.999
pF). So the extracted filter's capacitors read about 5 % high (its cutoffs about 5 % low) and the
loops' switched capacitors about 4 % high (their Gm about 4 % high); in the extracted core the two
nearly cancel. Not corrected here: the correction (subtract, per MIM instance, what the bare kit
device of the same size extracts to between its own plates) moves every post-layout figure and the
extracted-cell sizing of CF1/CF4 (ota/phase_study.md), so it is left to a change of its own.

## Conclusion and what it needs

- First correct the extraction's MIM double count (section 5); every figure above that comes from
  an extracted netlist carries it.

- The typical cutoff passes by two errors of opposite sign (+33 % Gm, about -24 % wiring); the
  corners' spread and any layout change move them apart. Left as it is, recorded here.
- Take the OTA's v1 off the v2 track (the met4 bridge of section 4) together with the re-sizing
  below: alone it costs 7 dB of stopband.
- Before a parasitic-aware sizing can converge, the capacitor array needs a placement whose
  per-node wiring does not change with the unit counts (fixed columns per capacitor, the counts
  changing the row count only).
- Then filter/hand.tcl should design for the small-signal Gm and absorb the extracted wiring
  (step 3: ground plus the diagonal part of the couplings per node, the C2/C4 pair couplings
  into C2/C4, the rest as floating caps in its rounded response; the code of the trial is not
  committed), with a test holding the absorbed values to a fresh extraction.
