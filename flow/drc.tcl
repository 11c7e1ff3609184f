# DRC of the routed controller's GDS with the kit's full Magic deck

gds read $::env(CHECK_GDS)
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
