# the grid's global connections skip kept cells, so they are released for this step alone
foreach inst [get_cells *] {
  unset_dont_touch $inst
}
