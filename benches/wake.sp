lazywake-regfile wake: sleep release with a read issued at that edge, to correct Q (benches/post.py)
* Starts asleep (SLEEP = 1, CLK low) with the decoder rails at the worst sleep bound (VVDDd at
* VSS, VGNDd at VDD), the words stored and Q preset to the inverse of the farthest word, all by
* .ic (benches/stim/wake.sp). SLEEP falls at the CLK rising edge that issues the read of word 15:
* the last 50 % crossing of each Q bit, worst bit, from the later of the two edges (DR-4).
.include benches/stim/wake.sp
.include benches/macro_tran.sp
.end
