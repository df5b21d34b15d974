wrdata layouts of a two-resistor divider driven by a PWL source
* ============================================================================
* divider.sp  Divider deck for the wrdata reader cases
* ============================================================================

Vin in  0   PWL(0 0 1n 0.7 2n 0.7 3n 0)
R1  in  mid 1k
R2  mid 0   1k

.option method=trap

.control
tran 0.5n 3n

* one time column a vector
wrdata divider_multi.txt v(in) v(mid) i(Vin)

* one shared time column, without and with a header row
set wr_singlescale
wrdata divider_single.txt v(in) v(mid) i(Vin)
set wr_vecnames
wrdata divider_named.txt v(in) v(mid) i(Vin)
.endc

.end
