"""apus-mux channel model"""
