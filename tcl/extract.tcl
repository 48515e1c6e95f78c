# Magic: extract one kit cell from the kit's GDS with C-only parasitics, as SPICE.
# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tcl/extract.tcl
# with HUSK_GDS (the kit GDS), HUSK_CELL (full cell name) and HUSK_OUT (folder) in the environment.
# Order matters: 'ext2spice lvs' before 'extract all', then cthresh 0; options set after the
# extraction gave capacitances about 70 times too large on inv_1.
crashbackups stop
if {[catch {
    foreach name {HUSK_GDS HUSK_CELL HUSK_OUT} {
        if {![info exists ::env($name)]} { error "$name is not set" }
    }
    set cell $::env(HUSK_CELL)
    file mkdir $::env(HUSK_OUT)
    cd $::env(HUSK_OUT)
    drc off
    gds read $::env(HUSK_GDS)
    # Magic makes an empty cell of a name it lacks, and would extract nothing without a word.
    if {[cellname list exists $cell] eq 0} { error "the GDS has no cell $cell" }
    load $cell
    select top cell
    expand
    extract do local
    ext2spice lvs
    ext2spice cthresh 0
    extract all
    ext2spice -o $cell.magic.spice
} problem]} {
    puts "EXTRACT FAILED: $problem"
    quit -noprompt
}
puts "EXTRACT DONE $cell"
quit -noprompt
