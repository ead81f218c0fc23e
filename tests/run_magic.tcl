set status [catch {
    # Magic reads only .tcl files as scripts, so its test files are sourced here.
    foreach file [lsort [glob -directory [file dirname [file normalize [info script]]] *.magic.test]] {
        source $file
    }
} message]
if {$status} {
    puts stderr "run_magic: $::errorInfo"
    exit 1
}
quit -noprompt
