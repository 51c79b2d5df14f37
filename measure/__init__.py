# ==== __init__.py: measurement code of the benches ====
