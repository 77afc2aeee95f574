# Mismatch studies
