# No buffer may go on a signal net, because the SPICE decks simulate the synthesised cells alone.
set_dont_touch [get_nets *]
puts "bugwake: dont_touch on [llength [get_nets *]] nets"
