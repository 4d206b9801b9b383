# Hold buffer rows

proc buffer_rows {} {
}
