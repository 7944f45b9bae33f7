* parameters of the case library: none
