Model spectrum
==============

The spectrum comes from the real-number model of the converter at 1 MS/s with a coherent tone near Nyquist,
without a window. The model's parameters are those of tests/cases/model_parameters_nominal.txt, seed 1. The
comparator noise in that file, 275 uV rms, is an estimate from .noise.
It was made by ``python3 scripts/model_report.py spectrum --parameters tests/cases/model_parameters_nominal.txt --folder build/model/spectrum --samples 16384``.

====================  =======
Figure                Value  
====================  =======
samples               16384  
tone bin              8191   
tone frequency (kHz)  499.939
amplitude (dBFS)      -0.2   
signal (dBFS)         -0.198 
SNDR (dB)             61.157 
SFDR (dB)             86.353 
ENOB (bits)           9.867  
====================  =======

.. image:: model_spectrum.png
