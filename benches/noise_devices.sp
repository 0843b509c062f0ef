* noise_devices: the OTA's devices' shares of the noise bench's amplifier term
.include noise.sp
.control
* each device's integrated part of v(inp, inn), as a share of the amplifier term's power (the switches'
* part taken out, as in noise_refer.inc); device names are the OTA schematic's, both halves together
let pa = noise2.amp_v^2
let fold = noise2.onoise_total.m.xdut.xmn1a.msky130_fd_pr__nfet_01v8^2 + noise2.onoise_total.m.xdut.xmn1b.msky130_fd_pr__nfet_01v8^2
let pair = noise2.onoise_total.m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt^2 + noise2.onoise_total.m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt^2
let ncas = noise2.onoise_total.m.xdut.xmn2a.msky130_fd_pr__nfet_01v8^2 + noise2.onoise_total.m.xdut.xmn2b.msky130_fd_pr__nfet_01v8^2
let psrc = noise2.onoise_total.m.xdut.xmp2a.msky130_fd_pr__pfet_01v8^2 + noise2.onoise_total.m.xdut.xmp2b.msky130_fd_pr__pfet_01v8^2 + noise2.onoise_total.m.xdut.xmp3a.msky130_fd_pr__pfet_01v8^2 + noise2.onoise_total.m.xdut.xmp3b.msky130_fd_pr__pfet_01v8^2
let pcas = noise2.onoise_total.m.xdut.xmp4a.msky130_fd_pr__pfet_01v8_lvt^2 + noise2.onoise_total.m.xdut.xmp4b.msky130_fd_pr__pfet_01v8_lvt^2
let fold_share_pct = 100*fold/pa
let pair_share_pct = 100*pair/pa
let ncas_share_pct = 100*ncas/pa
let psrc_share_pct = 100*psrc/pa
let pcas_share_pct = 100*pcas/pa
* the rest: CMFB, bias cell, comparator pair
let rest_share_pct = 100 - fold_share_pct - pair_share_pct - ncas_share_pct - psrc_share_pct - pcas_share_pct
echo "fold_share_pct = $&fold_share_pct"
echo "pair_share_pct = $&pair_share_pct"
echo "ncas_share_pct = $&ncas_share_pct"
echo "psrc_share_pct = $&psrc_share_pct"
echo "pcas_share_pct = $&pcas_share_pct"
echo "rest_share_pct = $&rest_share_pct"
.endc
.end
