# Sourced by the shell benches: print_cpu_s prints the processor time of every program the sourcing
# shell has waited for, as cpu_s. times must run in that shell itself: in a pipeline's subshell it
# has waited for nothing.
print_cpu_s() {
    local file
    file=$(mktemp)
    times > "$file"
    # the second line holds the children's user and system time
    tail -n 1 "$file" | awk '{ t = 0; for (k = 1; k <= 2; k++) { split($k, p, "m"); t += p[1] * 60 + p[2] } printf "cpu_s = %.0f\n", t }'
    rm -f "$file"
}
