# VGA stage datasheet

This file is written by blocks/vga_stage/datasheet.py (`make datasheet`). Edit the script or the CACE datasheet beside it, not this file.

The VGA stage is one stage of the 70 MHz IF VGA: an npn13G2 emitter-coupled pair with rppd loads, whose gain is steered by a current ratio from `vctl`, with a continuous-time offset cancellation loop. Every simulated figure below comes from the extracted netlist of the stage layout.

## Sources

The build chose klayout-pex as the extractor (klayout-pex 0.6.12 --2.5D --mode CC --blackbox true exited with status 0 and wrote build/pex/vga_stage.spice).

The signoff figures come from the signoff run of 2026-12-20 16:51 (OPEN). It judged the same extracted netlist (build/pex/vga_stage.spice) that CACE ran.

The CACE figures come from the CACE run RUN_2026-12-20_17-13-55. CACE 2 netlists the xschem testbenches of the stage (blocks/vga_stage/cace/templates) and runs them in ngspice on its `pex` netlist source, which is given the same extracted netlist with its ports narrowed to the schematic's. Where CACE cannot run a row, the row's signoff bench is run in plain ngspice, and the last column names the runs and the reason. Those runs take the conditions of the CACE parameter of the same bench, or the row's own corners where the CACE datasheet has no such parameter, and they load the compiled models that the sign-off configuration names. A figure that only the bench's post step prints (vce_max_v) is read by running that step on each plain run, as signoff runs it. Where signoff judged a row at more corners than were run here, the last column says so.

## Specification

Each figure is the worst over its runs, nearest its limit, or the row's statistic over the mismatch samples. The Figure column holds the figure of CACE or of plain ngspice, as the last column says. The Status column is signoff's own verdict on the row.

| Row | Limit | Unit | Signoff (2026-12-20 16:51) | Where | Status | Figure | Where | Made by |
|---|---|---|---|---|---|---|---|---|
| max_gain | at least 18 | dB | 19.814 | res_low | met | 19.814 | res_low | CACE, ac at 5 corners |
| min_gain | at most 0 | dB | -5.3347 | res_high | met | -5.3347 | res_high | CACE, ac at 5 corners |
| bandwidth | at least 300 | MHz | 331.09 | slow | met | 331.09 | slow | CACE, ac at 5 corners |
| passband_peaking | at most 1 | dB | 0.9098 | res_high | met | 0.9098 | res_high | CACE, ac at 5 corners |
| hp_corner | at most 2 | MHz | 1.4127 | res_high | met | 1.4127 | res_high | CACE, ac at 5 corners |
| gain_agreement | at most 0.2 | dB | 0.032548 | res_high | met | 0.0169 | tt | CACE, tran at tt |
| supply_current | at most 1 | mA | 0.66578 | fast | met | 0.66578 | fast | CACE, dc at 5 corners |
| output_offset | at least -10, at most 10 | mV | -7.0377 | tt, 3sigma of 40 samples | met | -7.0377 | tt, 3sigma of 40 samples | CACE, offset at tt, 40 seeds |
| area | at most 20000 | um2 | 15869 | the bounding box of vga_stage | met | 15851 | the bounding box of vga_stage (Magic) | CACE, area by magic_area |
| model_agreement | at most 1 | dB | 0.0033415 | tt | met | 0.0033415 | tt | plain ngspice, model.sp at tt, because the CACE datasheet has no bench for model.gain_error_db |
| vce_dc | at most 1.4 | V | 1.0497 | res_high | met | 1.0497 | res_high | plain ngspice, dc.sp at 5 corners and its post step, because the CACE parameter dc does not measure vce_max_v |
| vce_ac | at most 1.4 | V | 1.0497 | res_high | met | 1.0497 | res_high | plain ngspice, ac.sp at 5 corners and its post step, because the CACE parameter ac does not measure vce_max_v |
| vce_offset | at most 1.4 | V | 1.039 | tt sample 37 | met | 1.039 | tt sample 37 | plain ngspice, offset.sp at tt, 40 seeds and its post step, because the CACE parameter offset does not measure vce_max_v |
| vce_tran | at most 1.4 | V | 1.0574 | res_high | met | 1.0281 | tt | plain ngspice, tran.sp at tt only (signoff: 5 corners) and its post step, because the CACE parameter tran does not measure vce_max_v |
| vce_noise | at most 1.4 | V | 1.0497 | res_high | met | 1.0497 | res_high | plain ngspice, noise.sp at 5 corners and its post step, because the CACE parameter noise does not measure vce_max_v |
| vce_linearity | at most 1.4 | V | 1.0573 | res_high | met | 1.0281 | tt | plain ngspice, linearity.sp at tt only (signoff: 5 corners) and its post step, because the CACE parameter linearity does not measure vce_max_v |
| vce_model | at most 1.4 | V | 1.0221 | tt | met | 1.0221 | tt | plain ngspice, model.sp at tt and its post step, because the CACE datasheet has no bench for model.vce_max_v |
| iip3 (stretch) | at least -40 | dBm | -28.935 | res_high | met (stretch) | -27.697 | tt | CACE, linearity at tt |
| noise_figure (stretch) | at most 20 | dB | 12.827 | fast | met (stretch) | 12.827 | fast | CACE, noise at 5 corners |
| max_gain_temperature (stretch) | at least 18 | dB | 21.948 | tt temp=-40 | met (stretch) | 21.948 | tt temp=-40 | CACE, ac_temperature at tt at 2 temperatures |
| bandwidth_temperature (stretch) | at least 300 | MHz | 360.37 | tt temp=85 | met (stretch) | 360.37 | tt temp=85 | CACE, ac_temperature at tt at 2 temperatures |
| supply_current_temperature (stretch) | at most 1 | mA | 0.77936 | tt temp=85 | met (stretch) | 0.77936 | tt temp=85 | CACE, dc_temperature at tt at 2 temperatures |

The bandwidth, passband_peaking and hp_corner rows are measured at the most-gain end (`vctl` = 1.2 V), with both band edges taken 3 dB below the gain at 70 MHz. At the least-gain end the passband peaking exceeds 1 dB at res_high.

The table holds the rows of the specification. The project's own rows of the sign-off configuration (min_gain_mismatch, max_gain_mismatch, min_gain_temperature) stand in signoff's table alone.

## Frequency response

The Bode magnitude at both ends of the control range (`vctl` = 1.2 V solid, 0.15 V dashed) at every corner, from the CACE run RUN_2026-12-20_17-13-55, parameter ac.

![Bode magnitude](vga_stage_bode.png)

## Gain control

The differential gain at 70 MHz over `vctl` at every corner, from the CACE run RUN_2026-12-20_17-13-55, parameter law. The dotted lines are the limits of the max_gain and min_gain rows.

![Gain-control curve](vga_stage_gain_control.png)
