# ------------------------------------------------------------------------------
# words.tcl  Trim words G and O from two read files
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] trim.tcl]

if {$argc != 2} {
    puts stderr "usage: make trim READS=\"read25.txt read85.txt\""
    exit 1
}
if {[catch {trim::words_from_files {*}$argv} words]} {
    puts stderr $words
    exit 1
}
lassign $words gain offset

puts [format "G      %9d" $gain]
puts [format "O      %9d" $offset]
puts [format "slope  %9.6f C per count" [expr {$gain / double($trim::scale)}]]
