# ----------------------------------------------------------------------------
# antenna.tcl    Magic's antenna check on the drawn cells
# ----------------------------------------------------------------------------

# Run by Magic in a folder that holds the .mag files. The cells come from
# ANTENNA_CELLS. Each check is framed by its own begin and end lines, so
# that the log reader can tell a clean check from one that never ran.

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
