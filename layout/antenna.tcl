# ----------------------------------------------------------------------------
# antenna.tcl    Magic's antenna check on the drawn cells
# ----------------------------------------------------------------------------

# Each check is framed by its own begin and end lines, so that the log
# reader can tell a clean check from one that never ran.
foreach cell $::env(ANTENNA_CELLS) {
    puts "antenna: $cell begin"
    load $cell
    select top cell
    extract do local
    extract all
    antennacheck debug
    antennacheck
    puts "antenna: $cell end"
}
quit -noprompt
