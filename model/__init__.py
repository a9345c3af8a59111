"""SNORAD real-number model: model.py runs it (tb_model.sv, snorad_afe_model.sv)."""
