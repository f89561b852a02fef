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
| DR-3 the varactors' capacitance sits on vctrl | bench osc prints cvar_pf (the capacitance vctrl sees while the ring runs); lecor_lf sizes C2 with it; the loop bench's settling run carries it; rows pm and model_agree | see README results; pm, model_agree not built (model) |
| DR-4 tuning range short at the top | rows osc_fmin, osc_fmax, osc_overlap at every corner and both temperature ends (bench osc) | see signoff/pending |
| DR-5 the whole transistor loop may not fit CI | speed measured (doc/design-notes.md, "Loop run speed"); bench loop in the two-run form | done: two-run form |
| DR-6 loss of reference | PFD pulse cut while armed, by gating its outputs only (analog/lecor_pfd.spice); bench arm (reference steps of +-3 ns and a pause with arm=1); the lor detector and its cocotb cases | PFD part built (row arm_wrong_way); logic not built |
| DR-7 varactor and device oxide overstress | project row osc_vox: vox_max_v <= 1.95 V at ff_cold with strong coupling (bench osc) | see signoff/pending |
| DR-8 coupling strength and direction sequencing | project row startup_forward: bench startup ramps the supply with the real bias, strong coupling from the start, no .ic, fixed-seed mismatch, at every corner; the sampler forces 111 without ck0; fault cc_rb_swapped must fail that row; cocotb cases with a dead ring and wrong modes | bench and fault built; logic not built |
| DR-9 cold-start budget | row coldstart (model with the logic), a cocotb case with three restarts | not built (model, logic) |
| DR-10 static dividers and phase-spacing split | project row div_toggle: div.fmax_ghz >= 3.85 GHz at every corner (bench div); row spacing (bench phases) | divider built; spacing not built |
