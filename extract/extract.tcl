# ============================================================================
# extract.tcl  Magic extraction of one kit cell layout to a flat SPICE subcircuit
# ============================================================================
# Run in batch from an empty run folder, with the kit's own magicrc:
#   magic -dnull -noconsole -rcfile KIT/libs.tech/magic/sky130A.magicrc extract.tcl
# Environment:
#   SORTARC_CELL        full cell name; its .mag view is found on the magicrc's path
#   SORTARC_PARASITICS  c (capacitance) or rc (resistance and capacitance)
#   SORTARC_OUT         the SPICE file to write
# The last line printed is "sortarc-extract: done" only when the file was written.

proc fail {message} {
    puts "sortarc-extract: error: $message"
    quit -noprompt
}

foreach name {SORTARC_CELL SORTARC_PARASITICS SORTARC_OUT} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
set cell       $::env(SORTARC_CELL)
set parasitics $::env(SORTARC_PARASITICS)
set out        $::env(SORTARC_OUT)
if {[lsearch -exact {c rc} $parasitics] < 0} { fail "SORTARC_PARASITICS is $parasitics, not c or rc" }

crashbackups stop
drc off
if {[catch {load $cell} message]} { fail "cannot load $cell: $message" }
if {[cellname list exists $cell] == 0} { fail "no layout of $cell was read" }
select top cell

# ----------------------------------------------------------------------------
# Extraction: devices with their diffusion areas and perimeters, capacitance
# to substrate and coupling capacitance between nets
# ----------------------------------------------------------------------------
extract do local
extract do capacitance
extract do coupling
extract do adjust
if {$parasitics eq "rc"} {
    extract do resistance
} else {
    extract no resistance
}
extract all

# Resistance: each net is split at its device terminals and the resistance
# of the wiring between them is written
if {$parasitics eq "rc"} {
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
}

# ----------------------------------------------------------------------------
# Netlist: flat, every parasitic written (no threshold), ports as the
# subcircuit's head
# ----------------------------------------------------------------------------
ext2spice format ngspice
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice subcircuit top on
if {$parasitics eq "rc"} {
    ext2spice extresist on
}
if {[catch {ext2spice -o $out} message]} { fail "ext2spice: $message" }
if {![file exists $out]} { fail "ext2spice wrote no $out" }
puts "sortarc-extract: done"
quit -noprompt
