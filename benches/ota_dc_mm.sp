* ota_dc_mm: the ota_dc bench with the kit's mismatch models (design review R3: output CM error and OTA
* gain at +/-0.47 V over fixed-seed mismatch samples; `make r3` runs it over 20 samples at tt)
.param mc_mm_switch=1
.include ota_dc.sp
