* dp_centroid_n    common-centroid NMOS pair, hand-written schematic
* Sized like the OTA input pair (22/3 um per device). Shorted dummies are left out, as LVS drops them.

.subckt dp_centroid_n da db ga gb s vss
XMA da ga s vss sg13_lv_nmos w=22u l=3u ng=4
XMB db gb s vss sg13_lv_nmos w=22u l=3u ng=4
.ends
