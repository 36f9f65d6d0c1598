# Potarc

Potarc is a Tcl package of Magic layout generators for the 3.3 V devices of IHP SG13G2: the sg13_hv_nmos and sg13_hv_pmos transistors, rppd resistors and cap_cmim capacitors. Each generator is a proc that draws one cell and writes it to its own .mag file. We are building a trimmable 10 MHz ring oscillator from these cells, a current-starved ring on VDD with supply-referenced bias and a 5-bit trim code.

## Getting started

On a fresh machine, run these two commands from the top of the checkout:

```
bash .ci/run
make test
```

`bash .ci/run` installs what it uses, builds every layout and netlist from source (the oscillator's netlists with `make schematics`), runs the tests, checks that the sizing script still writes the committed parameter file, and runs `signoff` on each configuration. `make test` writes the oscillator's netlists and runs the tcltest suite (`tclsh tests/all.tcl`).

The ring's sizes come from the sizing script (`make sizing`, described in *Sizing of the ring oscillator*), which writes potarc/sizing/params.spice and params.tcl from the specification, the kit's device facts and the committed tables of the sizing study. `make study` reruns the study (about an hour on eight cores, outside CI). `bash benches/crossings_trim.sh 4` runs the trim and current benches of the whole oscillator at the crossings of passives against transistors, four at a time, outside CI (*Ring oscillator*, section Crossings), and `bash benches/crossings_startup.sh 4` does the same for the start-up bench at codes 0 and 31 (section Start-up), where `bash benches/study_startup_aid.sh 4` also reruns the trials of the start-up aid. `bash benches/study_time_step.sh 4` reruns the comparison of time steps from which the benches take theirs (section Time step).

A test of a known product bug is listed in tests/misses.txt with its reason. It runs in every run and is printed as a miss, with what it returned against what was expected, without failing the suite. A listed test that starts to pass fails the suite until its line is dropped.

## Sign-off

The project needs `signoff`, a tool installed on the machine that is not part of this repository. It builds nothing itself and judges what the Makefile builds (`make signoff` builds the layouts and runs it on the primitives configuration). The oscillator's configuration, signoff/ringosc.toml, holds its five cells (bias_res, trim_mirror, starved_ring, out_stage and the top cell ringosc) to their rows on the schematic until their layout exists. A run is signed off only if its last line is `SIGNOFF PASS`. Nothing else is signed off, including a run that ends in SIGNOFF OPEN.

What is not met or not built yet is listed in signoff/pending, one row per item. CI prints this list at the end of every run.

The limits under signoff/*.limits.toml are locked copies and are never edited here. When the locked files change, copy them again from the top of the checkout:

```
rsync -rl --exclude pending ../shared/lock/ .
```

## Repository

| folder | contents |
|---|---|
| potarc/ | the Tcl package, with the primitives inv_starved, mirror_cc, pair_id, res_array, cap_array, ring_ptap and ring_ntap and their shared helpers, and the sizing script (sizing.tcl) with its inputs, study tables and parameter files in potarc/sizing/ |
| layout/ | scripts that draw sample instances of every primitive into build/mag and build/gds, add the resistor marks to the GDS (gds_marks.py) and render the pictures of the primitives document (pictures.py) |
| xschem/primitives/ | hand-written SPICE schematics of the samples, which LVS compares against |
| xschem/ringosc/ | the oscillator's schematics and symbols in xschem, with an xschemrc that loads the sizing script's parameters |
| benches/ | ngspice decks for the bench rows, the frequency measurement that every bench includes (freq_meas.inc), the time step that every transient takes (time_step.inc), the sizing study's generator (study_sizing.tcl) and the scripts of runs made outside CI (crossings, time step and simulation cost), which write their decks with deck.sh |
| signoff/ | one configuration per design, the locked limits and signoff/pending |
| tests/ | the tcltest suite, its list of known misses (misses.txt), the inputs of its own tests (cases/) and the planted faults that signoff applies to a copy (faults/) |
| doc/ | design notes, the design review table and the sample pictures (pictures/, written by `make pictures`) |

Everything the Makefile builds goes into build/, which is not tracked.

## Tools

These are used from the machine. Where Magic, ngspice, Netgen, KLayout or xschem is missing, `.ci/run` installs it from Debian's packages, and KLayout's Python module from PyPI with pip. The kit and `signoff` must already be on the machine.

| tool | use |
|---|---|
| Magic | layout, started with the kit's magicrc (`$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc`) |
| xschem | the oscillator's netlists, written in batch with xschem/ringosc/xschemrc |
| ngspice | every bench |
| tclsh with tcltest | the test suite |
| Netgen and KLayout | LVS and DRC, run by signoff |
| Python 3 with KLayout's module | the resistor marks in the GDS, and the pictures |
| signoff | DRC, LVS, extraction and the bench rows |

PDK_ROOT must point at the folder that holds the ihp-sg13g2 kit.
