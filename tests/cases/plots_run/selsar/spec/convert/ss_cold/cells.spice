* cdac_array, extracted by Magic
.subckt cdac_array top b8 b7 b6 b5 b4 b3 b2 b1 b0 vss
.ends
