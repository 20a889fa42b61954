// ---------------------------------------------------------------------------
// sha256.h  SHA-256 digest of byte streams
// ---------------------------------------------------------------------------
#pragma once

#include <array>
#include <cstddef>
#include <cstdint>
#include <string>

namespace gadrive::spice {

// A copy carries the state so far, so a shared prefix is hashed once.
class Sha256 {
 public:
  Sha256();

  void update(const void* data, size_t size);
  void update(const std::string& text) { update(text.data(), text.size()); }

  // lower-case hex of the digest; the object is spent afterwards
  std::string finish();

 private:
  void compress(const uint8_t* block);

  std::array<uint32_t, 8> state_;
  std::array<uint8_t, 64> block_;
  size_t                  filled_ = 0;
  uint64_t                length_ = 0;
};

std::string sha256_hex(const std::string& text);

}  // namespace gadrive::spice
