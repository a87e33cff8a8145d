# tests

pytest tests of the project's own measurement code (measure/). Synthetic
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
