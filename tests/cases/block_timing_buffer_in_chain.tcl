# Deliberate test bug: a copy of a routed block's 6_final.odb with a kit buffer put
# between two stages of its shift register, so that the later stage's D pin is fed by
# the buffer, not by the earlier stage's Q. tests/test_block_timing.py runs it on a copy
# (openroad -exit), and block.timing's chain check must fail on that copy.
# Environment: EC_ODB_IN, EC_ODB_OUT, EC_FROM (the earlier stage), EC_TO (the later one).
read_db $::env(EC_ODB_IN)
set block [ord::get_db_block]
set to [$block findInst $::env(EC_TO)]
set from [$block findInst $::env(EC_FROM)]
if {$to eq "NULL" || $from eq "NULL"} { error "no $::env(EC_FROM) or $::env(EC_TO)" }
set master [[ord::get_db] findMaster sky130_fd_sc_hd__buf_1]
set buf [odb::dbInst_create $block $master planted_buf]
set net [odb::dbNet_create $block planted_net]
set d [$to findITerm D]
set q_net [[$from findITerm Q] getNet]
$d disconnect
$d connect $net
[$buf findITerm A] connect $q_net
[$buf findITerm X] connect $net
# beside the later stage, so the copy stays a placed design
set box [$to getBBox]
$buf setLocation [$box xMin] [$box yMin]
$buf setPlacementStatus PLACED
write_db $::env(EC_ODB_OUT)
puts "EC_PLANTED planted_buf between $::env(EC_FROM) and $::env(EC_TO)"
