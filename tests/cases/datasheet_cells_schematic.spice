* The cells of a bench
* pbp_ota
.subckt pbp_ota vdd vss
.ends pbp_ota
