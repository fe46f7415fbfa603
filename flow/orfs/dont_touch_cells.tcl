# The cells are marked only after the power grid is connected, because global_connect skips a dont_touch cell.
set_dont_touch [get_cells *]
puts "bugwake: dont_touch on [llength [get_cells *]] cells"
