# Stands in for ngspice: prints a prepared log and exits with the given status
cat "$1"
exit "$2"
