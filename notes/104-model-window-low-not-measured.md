# 104 Model bench lost the supply level before the lower window

What failed: the model bench stopped at tt with "&vdd_level: no such variable" in model_pixel's
run, so dynamic_range and model_agreement had no value.

Cause: model_pixel.sp kept VDD in a vector and then ran `destroy all` before using it to set WLO
high for the lower window level.

Fix: VDD is kept in a control-language variable (`set`), which `destroy all` leaves alone. At tt
the bench reads V_WINDOW -505.2 mV and V_WINDOW_LOW -352.2 mV.
