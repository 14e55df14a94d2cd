# The capture, result and sample clocks run through the delay cells and drivers that the rtl
# instantiates, and the self-timing margins were measured on exactly those paths, so no clock
# tree is built.
proc clock_tree_synthesis { args } {
  puts "vetsar: clock tree not built, the clock paths are the design's own cells"
}
