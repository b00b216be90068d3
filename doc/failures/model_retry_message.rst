Retry of the fit deck voided by its own message
===============================================

When ngspice stops the fit deck's transient on a time step too small, the model bench runs the deck
again with smaller steps. On a copy of the project with the planted fault on the high digit source,
mismatch sample 2 at tt stopped so 13 ns into the transient, at node iref (signoff sim of model at tt
with eight samples, 2026-12-24). Two things went wrong. ngspice then exits with status 1, and the bench
took that as a plain failure before it read the log, so it did not run the deck again. Once it did, its
message quoted ngspice's line about the time step, and signoff voided the run on those words although
the deck had run to the end with steps of up to 0.5 ns, so the dnl, missing_codes and stage_misfit rows
had no value for that sample. The earlier bench printed the same quotation, but none of its runs in CI
needed a retry.

Fix: the bench reads the log for a time step too small before it looks at the exit status, keeps the
failed run's log as fit_1n.log (or fit_0.5n.log), and says only that the transient stopped and which
log to read. The same sample then ran through signoff sim and gave a DNL of 1.04 LSB.
