* Design 4 as the stage's benches see it

* The stage's name and ports around the study's deck, with the study's wiring on
* each output of sub-stage 1 and on each output, so that the drive of the
* stage's benches (bench/common.inc) applies unchanged.
.subckt vga_stage vdd vss inp inn outp outn vctl iref
Xcore vdd vss inp inn outp outn vctl iref x1p x1n sp sn sp sn design4
Cw1 x1p vss {cwire1}
Cw2 x1n vss {cwire1}
Cw3 outp vss {cwire2}
Cw4 outn vss {cwire2}
.ends vga_stage
