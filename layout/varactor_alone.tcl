# Magic's full DRC of one kit varactor, drawn alone by the kit's generator at the core's size
drc style drc(full)
load varactor_alone -force
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_var_lvt xvaractor w 14 l 0.5
select top cell
drc check
drc catchup
foreach {rule boxes} [drc listall why] {
    puts "mark [llength $boxes] $rule"
}
quit -noprompt
