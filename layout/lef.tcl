# Run by make lef: magic -dnull -noconsole -rcfile <kit magicrc> layout/lef.tcl, with CELL, GDS and LEF set.
crashbackups stop
drc off
if {[catch {
    gds read $env(GDS)
    if {[cellname list exists $env(CELL)] eq 0} { error "$env(GDS) holds no cell $env(CELL)" }
    load $env(CELL)
    select top cell

    # PINS FROM THE METAL3 LABELS
    port makeall
    port vdd use power
    port vss use ground

    # EVERYTHING ELSE ONE OBSTRUCTION A LAYER
    lef write $env(LEF) -hide
} problem]} {
    puts "Error: $problem"
    quit -noprompt
}
puts "wrote $env(LEF)"
quit -noprompt
