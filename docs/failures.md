# Design failures

Each failure met while building figtoa: what failed, its cause, its fix.

## Logic

- **Single-sample decisions raise false errors under baseline noise.** The
  plan's search sampled `hit` once per trial and confirmed at c0 - 1 and c0.
  With 3 mV rms of baseline noise against a 6.3 mV step, the logic's own bench
  (`make logic-bench`, 200 searches at random baseline positions) gave 77 false
  err in 200. Cause: near the toggle point a single sample is wrong often, and
  both confirmation codes sit next to the toggle point. Fix: each decision is a
  majority of N_VOTE = 15 samples (18 false err in 200 with the old confirmation
  codes), and the confirmation moved to max(c0 - 2, 0) and c0 + 1, one step
  clear of the toggle point (0 in 200).
- **The reset test counted known outputs as unknown.** Icarus 13's
  `$isunknown` on a concatenation `{code, done, err}` returned true with every
  bit known. Fix: the bench tests `(^{code, done, err}) === 1'bx` instead.
- **The reset test saw unknown outputs before the first clock.** A reset that
  starts at 0 (`logic rst_n = 0`) gives no negedge, so the asynchronous reset
  branch never ran before the first clock. Fix: rst_n starts unknown and is
  driven low at 1 ns, as at power-up.

## Benches

- **Control-language bookkeeping was lost between analyses.** ngspice puts a
  `let` vector into the current plot; each `op` makes a new plot, so a search
  loop's register vanished when that plot was dropped. Fix: the jitter bench
  keeps its bookkeeping in the const plot and moves each operating point's
  result there through a string variable.
- **`vdd` in the control language was the node, not the supply value.** After
  a transient, `vdd` names the node voltage vector. Fix: the benches carry the
  supply value as `vnom` (`.csparam vnom={vdd}`).
