* Vectors the post scripts read (benches/post.py); only these are kept, so long runs stay small.
.save v(clk) v(sleep) v(ret) v(vdd) i(vdd) v(vddr) i(vddr)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
.save v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
.save v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7) v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15)
.save v(xdut.wbl0) v(xdut.wbl1) v(xdut.wbl2) v(xdut.wbl3) v(xdut.wbl4) v(xdut.wbl5) v(xdut.wbl6) v(xdut.wbl7) v(xdut.wbl8) v(xdut.wbl9) v(xdut.wbl10) v(xdut.wbl11) v(xdut.wbl12) v(xdut.wbl13) v(xdut.wbl14) v(xdut.wbl15)
.save v(xdut.wblb0) v(xdut.wblb1) v(xdut.wblb2) v(xdut.wblb3) v(xdut.wblb4) v(xdut.wblb5) v(xdut.wblb6) v(xdut.wblb7) v(xdut.wblb8) v(xdut.wblb9) v(xdut.wblb10) v(xdut.wblb11) v(xdut.wblb12) v(xdut.wblb13) v(xdut.wblb14) v(xdut.wblb15)
.save v(xdut.pchb) v(xdut.qle) v(xdut.wlen) v(xdut.flt) v(xdut.ckw) v(xdut.vvddd) v(xdut.vgndd)
.save v(xdut.rden) v(xdut.wren) v(xdut.repl) v(xdut.slp)
