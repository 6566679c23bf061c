"""Post scripts of the Sictock benches: figures from ngspice wrdata files."""
