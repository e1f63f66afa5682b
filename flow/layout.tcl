read_db $::env(QDLL_RESULTS)/6_final.odb

# ANTENNAS
check_antennas

# UNROUTED NETS
# A signal net with two or more terminals and no wire.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terminals >= 2 && [$net getWire] eq "NULL"} {
    incr unrouted
    puts "unrouted net [$net getName]"
  }
}
puts "unrouted net count $unrouted"
