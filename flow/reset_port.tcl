set port_net [[[ord::get_db_block] findBTerm reset] getNet]
foreach term [$port_net getITerms] {
  set inst [$term getInst]
  # The resizer's message counts more buffers than this removes. Only the input buffer goes.
  if {[string match "sg13g2_buf_*" [[$inst getMaster] getName]]} {
    remove_buffers [get_cells [$inst getName]]
  }
}
