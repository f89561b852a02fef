# Lecor: review table

The findings DR-1 to DR-10 of the design review of the plan, each with the test or run that answers it in this
project, and its status now. "Row" means a row of `signoff run signoff/lecor.toml` (locked rows come from the
specification; project rows are in signoff/lecor.toml). Status words: **met** (the row passes in the last
whole sign-off run), **open** (run and printed, not met; it stands in signoff/pending), **not built** (the part
that answers it does not exist yet; it stands in signoff/pending).

| finding | test or run | status |
|---|---|---|
| DR-1 band search cannot resolve one band | cocotb cases with the target at each band edge and mid-band, at three corners' tuning curves; the count target is 512, not 1024 (doc/logic.md) | not built (logic) |
| DR-2 loop-gain spread breaks the bandwidth row | Icp = V_mid/R_rep with R_rep of the filter's resistor unit (analog/lecor_cp.spice); bench pfdcp prints icpr_v at every corner; rows bw_min, bw_max, pm of the model | pump built; rows not built (model) |
| DR-3 the varactors' capacitance sits on vctrl | bench osc prints cvar_pf (the capacitance vctrl sees while the ring runs: 0.59-0.85 pF over corners); lecor_lf sizes C2_mim with it; project row c2_total: bench pfdcp's C2 in total within 1.2-2.2 pF (the plan's PM >= 55 degree range) at every corner; the loop bench's settling run carries the measured load; rows pm and model_agree | c2_total met (1.44-1.69 pF); pm, model_agree not built (model). The varactors' well-to-substrate junction has no model in the kit's continuous set and is not counted |
| DR-4 tuning range short at the top | rows osc_fmin, osc_fmax, osc_overlap at every corner and both temperature ends (bench osc) | met on the schematic: top 3.310 GHz at ss_hot (0.9 % over 3.28), bottom 3.096 GHz at ff_cold; after extraction not yet run (array not drawn) |
| DR-5 the whole transistor loop may not fit CI | speed measured (doc/design-notes.md, "Loop run speed": 25.6 steps a second, about 5 hours a corner for a whole settling run); bench loop in the two-run form | done: two-run form; the transistor run is 0.15 us until the model's comparison needs 0.5 us |
| DR-6 loss of reference | PFD pulse cut while armed, by gating its outputs only (analog/lecor_pfd.spice); project row arm_wrong_way: bench arm (reference steps of +3 ns and -3 ns and a ten-cycle pause with arm=1); the lor detector and its cocotb cases | arm_wrong_way open: 0 at tt and ss_hot, 30 at ff_cold (after the pause; first attempt, doc/design-notes.md); logic not built |
| DR-7 varactor and device oxide overstress | project row osc_vox: vox_max_v <= 1.95 V at ff_cold with strong coupling (bench osc) | met: 1.890 V (the stage's enable inverters at vdd); largest on an analog device 1.85 V |
| DR-8 coupling strength and direction sequencing | project row startup_forward: bench startup ramps the supply with the real bias, strong coupling from the start, no .ic, fixed-seed mismatch, at every corner; the sampler forces 111 without ck0 (project row sampler_clock_loss); fault cc_rb_swapped must fail startup_forward; cocotb cases with a dead ring and wrong modes | startup_forward met at every corner (forward, code 000, full swing 34 / 94 / 21 ns after the supply at tt / ss_hot / ff_cold); sampler rows met; fault caught (see README); logic not built |
| DR-9 cold-start budget | row coldstart (model with the logic), a cocotb case with three restarts | not built (model, logic) |
| DR-10 static dividers and phase-spacing split | project row div_toggle: div.fmax_ghz >= 3.85 GHz at every corner (bench div); row spacing (bench phases) | div_toggle met: 4.6 GHz (the highest tested) at every corner; spacing not built |
