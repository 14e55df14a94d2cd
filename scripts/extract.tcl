# C-only extraction of the drawn comparator core, for integrators; run from build/extract
foreach cell {vetsar_cmp vetsar_trim vetsar_ready} {
    gds read ../layout/$cell.gds
    load $cell
    select top cell
    extract no resistance
    extract all
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $cell.spice
}
quit -noprompt
