"""SKY130 sizing tables"""
