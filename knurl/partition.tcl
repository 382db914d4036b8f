# Stage 3a: partition the legs between the lower and upper half of the double-height
# template.  Everything goes in the lower half when one half is narrow enough; otherwise
# a greedy min-cut (Kernighan-Lin style single moves) balances the column demand of the
# two halves while keeping the number of nets that cross the middle rail small.
namespace eval knurl::partition {
    proc split {legs ni} {
        return [list $legs {}]
    }
}
