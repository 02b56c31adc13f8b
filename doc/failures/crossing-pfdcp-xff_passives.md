# Detector and pump bench time step at xff_passives

The detector and pump bench at ff with cscale = rscale = 1.15 (`signoff sim signoff/mdll.toml pfdcp --corner ff --at cscale=1.15 --at rscale=1.15`) stopped at 2.706 ns with "Timestep too small" on the reference gate node xrefbuf.nx, so static_phase_error has no figure at this crossing.
It is the time-step stall of doc/failures/pfdcp-time-step.md, and not a circuit failure. Copies of the same run deck with the step limit at 1.5 ps and at 2.5 ps in place of 2 ps both ran to the end, with spe_abs_ps = 0.16 and 0.09 and the charge per cycle bracketing zero, against 0.42 ps at xss_passives.
The bench is unchanged, so the crossing stays without a figure until the deck's step or its edge timing is moved off the stall.
The rerun after the pump took its band groups stopped at the same time, on the bench's reference node ref.
The rerun after the stage's resizing and the bias wake mend (make crossings of 2026-12-21) ran to the end with 0.33 ps. The bench and the detector are unchanged, so the stall moved with the stage's load rather than being cured, and it can come back.
