* parameters both sections share
