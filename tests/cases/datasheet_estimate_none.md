# Static-error estimate, written for this test, with no summary line
