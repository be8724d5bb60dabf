# builds one drawn cell into build/layout: CELL=jolmix_buf magic ... layout/build.tcl
set cell $::env(CELL)
source layout/$cell.tcl
foreach k [lsort [array names ::pin $cell,*]] { puts "PIN $k $::pin($k)" }
if {[info exists ::size($cell)]} { puts "SIZE $::size($cell)" }
load $cell
gds write build/layout/$cell.gds
quit -noprompt
