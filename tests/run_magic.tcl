# Magic reads only .tcl files as scripts, so a test file named in TEST_FILE
# is sourced here.
set status [catch {source $::env(TEST_FILE)} message]
if {$status} {
    puts stderr "run_magic: $::errorInfo"
    exit 1
}
quit -noprompt
