* load for include.sp
R2 mid 0 3k
