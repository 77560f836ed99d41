.. ----------------------------------------------------------------------------
.. model_validation.rst   model against the transistor tone runs
.. ----------------------------------------------------------------------------

Model validation
================

1. Runs
-------

``make model-validation`` runs the whole transistor modulator with a -6 dBFS
tone (0.4 V peak differential) on bin 9 of 8,192 periods after 256 periods of
settling (``make tone``), and the behavioural model over the same periods with
its noise off and its parameters measured at the same corner
(``model_tone`` in ``benches/long.toml``). Both bitstreams are analysed by the
same FFT code. The transistor transient has no device noise either.

2. Results
----------

The table below was written by ``python3 -m telemetry.validation`` from the
model runs at commit 01f09cd, with the transistor runs made at commit d5f6271.

=======  ==========  ======  ======  =======  =======
Corner   Source      SNDR    SFDR    HD2      HD3    
                     (dB)    (dB)    (dBc)    (dBc)  
=======  ==========  ======  ======  =======  =======
tt       transistor  81.5    84.5    -88.0    -83.2  
tt       model       83.6    87.0    -96.9    -83.9  
ss_cold  transistor  83.6    88.7    -87.1    -86.4  
ss_cold  model       80.9    85.7    -88.0    -82.2  
=======  ==========  ======  ======  =======  =======
