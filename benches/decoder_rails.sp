lazywake-regfile decoder_rails: capacitance the decoder puts on its virtual rails
* The decoder (its extraction under signoff/decoder.toml) awake and idle, address 15, with each
* rail driven in turn by a small AC source on its DC level. The figures are the loads that
* benches/sleep_rails.sp gives lw_sleep.

VDD vdd 0 {vdd}
VA a 0 {vdd}
VZ z 0 0
VVV vv 0 dc {vdd} ac 1
VVG vg 0 dc 0 ac 0
XDUT a a a a z z z z vv vg
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ rp vdd 0 lw_decoder

.control
op
ac lin 1 1meg 1meg
let c_vvddd_ff = -imag(i(VVV)) / (2 * pi * 1e6) * 1e15
print c_vvddd_ff
alter VVV acmag=0
alter VVG acmag=1
ac lin 1 1meg 1meg
let c_vgndd_ff = -imag(i(VVG)) / (2 * pi * 1e6) * 1e15
print c_vgndd_ff
.endc
.end
