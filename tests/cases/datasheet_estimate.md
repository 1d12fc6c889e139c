# Static-error estimate, written for this test

Summary: 3 sigma static error at most 24.1 mV low (ff_hot) and 27.9 mV high (ss_cold), an estimate.
