lazywake-regfile alias: write word 8, write word 0 with the inverse, read both (benches/post.py)
* A decoder that selects rows r and r + 8 together writes word 8 with word 0's data, so the read
* of word 8 returns every bit wrong (design review DR-6). Word 0 is read first, so that Q changes
* on every bit of the read of word 8. Prints the wrong bits of the two reads.
.include benches/stim/alias.sp
* Function bench: gear at reltol 1e-3, as the checkerboard (doc/failures.md).
.option method=gear reltol=1e-3
* The transient starts from its initial conditions (uic), as the other macro benches do.
.tran 0.1n {tstop} 0 {tmax} uic
.include benches/macro_tran.sp
.end
