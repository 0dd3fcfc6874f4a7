# ------------------------------------------------------------------------------
# fail.test: one listed and one unlisted failure
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
test listed {fails, named in misses.tsv} {expr {1 + 1}} 3
test unlisted {fails, not named} {expr {1 + 1}} 4
cleanupTests
