Model histogram
===============

The histogram comes from the real-number model of the converter on a slow differential ramp from 2% beyond
negative to 2% beyond positive full scale, with the model's comparator and kT/C noise. DNL and INL cover
codes 1 to 1022 and are taken against the endpoint line (the mean width of codes 1 to 1022), the INL at each
code's centre. The model's parameters are those of doc/model_parameters_tt.txt (written by the model bench (python3 -m guasar.model_bench) in signoff run signoff/guasar.toml of commit e16b1b8, tt, no mismatch; the datasheet's model plots use it), seed 1. The
comparator noise in that file, 267 uV rms, is an estimate from .noise.
It was made by ``python3 scripts/model_report.py histogram --parameters doc/model_parameters_tt.txt --folder build/model/histogram --samples 131072``.

================  =================
Figure            Value            
================  =================
conversions       131072           
mean hits a code  125.3            
worst DNL (LSB)   0.1017           
DNL range (LSB)   -0.0899 to 0.1017
worst INL (LSB)   0.1166           
INL range (LSB)   -0.1150 to 0.1166
================  =================

.. image:: model_histogram.png
