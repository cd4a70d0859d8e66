Model spectrum
==============

The spectrum comes from the real-number model of the converter at 1 MS/s with a coherent tone near Nyquist,
without a window. The model's parameters are those of doc/model_parameters_tt.txt (written by the model bench (python3 -m guasar.model_bench) in signoff run signoff/guasar.toml of commit e16b1b8, tt, no mismatch; the datasheet's model plots use it), seed 1. The
comparator noise in that file, 267 uV rms, is an estimate from .noise.
It was made by ``python3 scripts/model_report.py spectrum --parameters doc/model_parameters_tt.txt --folder build/model/spectrum --samples 16384``.

====================  =======
Figure                Value  
====================  =======
samples               16384  
tone bin              8191   
tone frequency (kHz)  499.939
amplitude (dBFS)      -0.2   
signal (dBFS)         -0.188 
SNDR (dB)             61.011 
SFDR (dB)             84.183 
ENOB (bits)           9.842  
====================  =======

.. image:: model_spectrum.png
