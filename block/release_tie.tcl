# Release the tie cell

# The tie was kept through the dead-logic pass; free it again so that the
# power grid's global connections reach its supply pins.
foreach inst [get_cells *] {
  if {[get_property $inst ref_name] == "uf_tie_1"} {
    unset_dont_touch $inst
  }
}
