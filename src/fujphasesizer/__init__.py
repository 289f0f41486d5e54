"""CML clock block sizing for IHP SG13G2."""
