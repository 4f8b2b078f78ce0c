.subckt kit_plain_parts in out vdd vss
rload out vdd 1k
cload out vss 10f
.ends kit_plain_parts
