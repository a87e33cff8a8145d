# tests

pytest tests of the project's own measurement code (measure/) and of the
model bench's extraction (model/bench.py: the model chain's equations, the
fits, the decision rule, the readers; test_model_bench.py). Synthetic
signals with a known answer are computed inside the tests; the hand-written
bad inputs in cases/ are each a missing, empty or garbled file that the
readers must refuse with a clear message and a non-zero exit:

| file | what is wrong |
|---|---|
| empty.txt | no bytes |
| header_only.txt | vector names but no data |
| no_header.txt | data but no line of vector names |
| garbled_tran.txt | a word where a number should be |
| ragged_tran.txt | a row with a column missing |
| time_backwards.txt | a scale that goes back in time |
| nan_noise.txt | a density that is not a number |
| garbled_schedule.txt | a schedule key with no value |

faults/ holds the planted faults' patches ([[fault]] entries of signoff/figtoa.toml
and signoff/figtoa_disc.toml); each patch's first lines say it is a deliberate
test bug.
