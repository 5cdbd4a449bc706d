# .noise aborts behind a .save list

The first noise run at tt stopped each .noise analysis with "no data saved for Noise analysis;
analysis not run", followed by "Too many iterations without convergence" and "noise simulation(s)
aborted". The operating point before it had converged, and the .ac runs of the loop bench on the
same circuit had run.

The shared fixture limits the saved vectors with .save, and ngspice applies that list to the noise
plots too. With none of the noise vectors in it, the analysis has nothing to write and quits, and
the iteration message that follows is misleading.

benches/noise.sp now adds onoise_spectrum, inoise_spectrum, onoise_total and inoise_total to the
save list.
