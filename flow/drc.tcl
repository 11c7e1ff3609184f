# DRC of the routed controller's GDS with the kit's full Magic deck

gds read $::env(CHECK_GDS)

# A missing top cell would load empty and check clean, so no count is printed then.
if {[lsearch [cellname list top] test_controller] < 0 || [llength [cellname list children test_controller]] == 0} {
    puts "test_controller is missing from the GDS"
    quit -noprompt
}
load test_controller
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup

set errors 0
foreach {rule boxes} [drc listall why] {
    puts "$rule: [llength $boxes]"
    incr errors [llength $boxes]
}
puts "drc_errors = $errors"
quit -noprompt
