# Keep the tie cell

# The block has no constant input yet, so its tie cell drives nothing, and the
# flow's dead-logic pass would remove it. The block must place every row cell.
foreach inst [get_cells *] {
  if {[get_property $inst ref_name] == "uf_tie_1"} {
    set_dont_touch $inst
  }
}
