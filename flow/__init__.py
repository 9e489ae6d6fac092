"""sar_ctrl through the stock OpenROAD flow: flow/run.py and its report readers (flow/reports.py)."""
