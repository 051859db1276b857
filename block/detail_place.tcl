# Move hapuf cells off one-site overlaps across VGND edges, then hold them

source [file join [file dirname [info script]] lvtn_rows.tcl]

lvtn::separate [ord::get_db_block]
check_placement -verbose
