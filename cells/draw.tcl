# ============================================================================
# draw.tcl  Magic batch script that draws one unit cell to GDS
# ============================================================================
# Run from the project root: magic -dnull -noconsole -rcfile RC cells/draw.tcl
# with CELL set, and SIZES set to a size list to replace the first cut.

source [file join [file dirname [file normalize [info script]]] cells.tcl]

if {[catch {
    if {![info exists env(CELL)]} {
        error "CELL is not set"
    }
    set cell $env(CELL)
    set sizes [expr {[info exists env(SIZES)] && $env(SIZES) ne "" ? $env(SIZES) : [::sizes::defaults $cell]}]
    set kit [expr {[info exists env(KIT)] ? $env(KIT) : "ihp-sg13g2"}]
    if {[info exists env(GDS_FOLDER)]} {
        set ::cells::gds_folder $env(GDS_FOLDER)
    }
    set top [[::sizes::base $cell] $sizes $kit $cell]
    puts "drew $top to [file join $::cells::gds_folder $top.gds]"
} message]} {
    puts stderr "draw: $message"
    exit 1
}
quit -noprompt
