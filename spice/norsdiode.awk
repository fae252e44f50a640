# copy of the kit's sky130_fd_pr__model__parasitic__diode_<kit> as hinlna_<kit>, without rs
$0 ~ "^\\.subckt +sky130_fd_pr__model__parasitic__diode_" kit " " {
    keep = 1
    sub("sky130_fd_pr__model__parasitic__diode_" kit, "hinlna_" kit)
}
keep && /^\+ *rs *=/ { dropped++; next }
keep && /^\.ends/ { print ".ends hinlna_" kit; keep = 0; found++; next }
keep { print }
END { if (found != 1 || dropped != 1) { print "no single rs line in " kit > "/dev/stderr"; exit 1 } }
