# lazywake-regfile: design failures met, with cause and fix

Each entry: what failed, in which run, why, and what changed. Newest last.

## SNM script read a healthy butterfly as no eye
- Seen: `signoff sim signoff/lazywake.toml hold_snm --corner ss_cold` printed snm_mv = 0 for most
  samples whose curves were plainly bistable.
- Cause: the script looked for sign changes of the gap between the curves to find the stable
  points, but the sweeps start and stop at the stable points, so they are not crossings.
- Fix: find the metastable point as the one crossing where the gap turns from + to -, and take
  each eye's largest gap on its own side; `tests/test_snm.py` checks it against a square search.
