source layout/jolmix_core.tcl
foreach k [lsort [array names ::pin jolmix_core,*]] { puts "PIN $k $::pin($k)" }
puts "SIZE $::core::size"
load jolmix_core
gds write build/layout/jolmix_core.gds
quit -noprompt
