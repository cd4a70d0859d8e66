Model histogram
===============

The histogram comes from the real-number model of the converter on a slow differential ramp from 2% beyond
negative to 2% beyond positive full scale, with the model's comparator and kT/C noise. DNL and INL cover
codes 1 to 1022 and are taken against the endpoint line (the mean width of codes 1 to 1022), the INL at each
code's centre. The model's parameters are those of tests/cases/model_parameters_nominal.txt, seed 1. The
comparator noise in that file, 275 uV rms, is an estimate from .noise.
It was made by ``python3 scripts/model_report.py histogram --parameters tests/cases/model_parameters_nominal.txt --folder build/model/histogram --samples 32768``.

================  =================
Figure            Value            
================  =================
conversions       32768            
mean hits a code  31.4             
worst DNL (LSB)   0.2118           
DNL range (LSB)   -0.2027 to 0.2118
worst INL (LSB)   -0.1446          
INL range (LSB)   -0.1446 to 0.1196
================  =================

.. image:: model_histogram.png
