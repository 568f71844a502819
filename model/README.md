# model/: lavssc's real-number model

- `lavssc_model.sv`: the analog side in real numbers around the logic's top, `lavssc_ctrl`,
  which runs in it unchanged (Verilator, `--timing`). PFD with its reset delay and dead zone,
  pump currents per code with up/dn mismatch over vcp, the filter (R1, C1, C2, R3, C3, the wire
  loads and the varactors' load) stepped exactly between events by the state-space exponential,
  the VCO's f(band, vctrl) table, the MMD (N = 16 + p, its delay), the cal-mode forcing of vcp to
  vdd/2 through the forcing impedance. Its header holds the equations.
- `lavssc_model_run.sv`: the blocks bench's run of it: reset, CTRL written, until lock, then a
  count of cycles; a line of trace a reference cycle.
- `loop_gain.py`: the open-loop gain from the same parameter file (loop_bw, phase_margin).

Parameters: one `name value` a line, plus `vco BAND VCTRL F_HZ` and `pump VCP G_UP G_DN`, written
by benches/parts/model.py from the corner's block benches into its run folder. The tables of the
three corners kept for the logic bench are tests/cases/model_params_CORNER.txt; their first line
names the run that made them.

A bench drives `lavssc_model` through its ports: `rst_n` and APB in, `ref_clk` out, and the knobs
`vco_df_hz` (added to the VCO's frequency), `loop_open` (pump off the filter) and the corrector's
stand-in comparator (`dcc_err_pct`, `dcc_lsb_pct`, `dcc_off_int_pct`, `dcc_off_cmp_pct`); it
observes `t_s`, `vcp_v`, `vctrl_v`, `f_vco_hz`, `vco_cycles` and the logic's outputs. Build:
`make -f mk/model.mk MODEL_OBJ=DIR`.
