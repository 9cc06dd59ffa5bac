# Layout builds of the planted faults race on the kit's temporary file

## What we saw

Once four planted faults were drawn into the leaves' layout scripts, each with `build = "make gds"`,
three of the five fault builds of one sign-off run failed in the PCell library's start-up with
`FileNotFoundError: /tmp/bondpad_code_pre.py`, and signoff counted them as faults not caught.

## Cause

The kit's sg13g2_pycell_lib writes a preprocessed copy of some PCell modules into the temporary
folder under a fixed name, loads it and deletes it. signoff builds the faults in parallel, each in
its own copy of the project, so one build deleted the file that another was loading.

## Fix

`make gds` runs every layout script with TMPDIR set to build/tmp of its own checkout, which the
library honours through Python's tempfile module. Within one checkout the scripts run one after
another.
