* bench load: hv NMOS sink mirrored 1:50 from the current that each deck puts into nload
* An ideal sink would pull VOUT far below ground while VIN is low, so the mirror falls into triode instead.
vbench bench 0 5
xmload1 nload nload 0 0 sg13_hv_nmos w=10u l=1u ng=1
xmload2 vout nload 0 0 sg13_hv_nmos w=500u l=1u ng=50
