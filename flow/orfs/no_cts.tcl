# Clock tree synthesis is replaced by a stub so that hold reaches the three latch enables over its own net. The stock
# builder would add buffers that the decks do not simulate, even for three sinks, and it stops on a dont_touch
# instance. The rest of the step (legalisation, reports and the odb and SDC that it writes) runs as usual.
rename clock_tree_synthesis bugwake_stock_clock_tree_synthesis
proc clock_tree_synthesis {args} {
  puts "bugwake: no clock tree, hold reaches the latches over its own net"
}
