// ---------------------------------------------------------------------------
// cache.cpp  reference replies stored by content hash
// ---------------------------------------------------------------------------
#include "spice/cache.h"

#include <filesystem>
#include <stdexcept>

#include <ngspice/sharedspice.h>

#include "characterise/fixture.h"
#include "spice/sha256.h"

#ifndef NGSPICE_PACKAGE_VERSION
#error "ngspice/sharedspice.h defines no NGSPICE_PACKAGE_VERSION for the cache keys"
#endif

namespace gadrive::spice {

namespace {

const std::string header_token  = "{header}";
const std::string netlist_token = "{netlist}";

// Every field is named and sized, so no two sets of fields hash alike.
void add_field(Sha256& digest, const std::string& name, const std::string& text) {
  digest.update(name + " " + std::to_string(text.size()) + "\n");
  digest.update(text);
  digest.update("\n");
}

void replace_all(std::string& text, const std::string& from, const std::string& to) {
  for (size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
    text.replace(at, from.size(), to);
}

// The longer path goes first, so a path that holds the other stays whole.
std::string deck_with_tokens(const DeckSource& source) {
  std::string deck = source.deck;
  std::pair<std::string, std::string> first  = {source.header, header_token};
  std::pair<std::string, std::string> second = {source.netlist, netlist_token};
  if (first.first.size() < second.first.size()) std::swap(first, second);
  replace_all(deck, first.first, first.second);
  replace_all(deck, second.first, second.second);
  return deck;
}

bool is_error(const json& reply) {
  return reply.is_object() && reply.contains("error");
}

}  // namespace

std::string ngspice_version() {
  static_assert(sizeof(NGSPICE_PACKAGE_VERSION) > 1, "NGSPICE_PACKAGE_VERSION is empty");
  return NGSPICE_PACKAGE_VERSION;
}

// ---------------------------------------------------------------------------
// keys
// ---------------------------------------------------------------------------

// what every key of one batch shares
struct ReferenceCache::Inputs {
  std::string header_sha256;
  std::string netlist_sha256;
  std::string deck_sha256;
  Sha256      prefix;
};

ReferenceCache::ReferenceCache(std::string folder, DeckSource source, size_t group,
                               std::string version)
    : folder_(std::move(folder)), source_(std::move(source)), group_(group),
      version_(std::move(version)) {
  if (source_.header.empty() || source_.netlist.empty())
    throw std::runtime_error("reference cache: the deck's header and netlist paths must be given");
  if (version_.empty()) throw std::runtime_error("reference cache: no ngspice version");
}

ReferenceCache::Inputs ReferenceCache::read_inputs() const {
  std::string header  = characterise::read_text(source_.header);
  std::string netlist = characterise::read_text(source_.netlist);
  std::string deck    = deck_with_tokens(source_);

  Inputs inputs;
  inputs.header_sha256  = sha256_hex(header);
  inputs.netlist_sha256 = sha256_hex(netlist);
  inputs.deck_sha256    = sha256_hex(deck);
  add_field(inputs.prefix, "header", header);
  add_field(inputs.prefix, "netlist", netlist);
  add_field(inputs.prefix, "deck", deck);
  add_field(inputs.prefix, "ngspice", version_);
  return inputs;
}

std::string ReferenceCache::key_of(const Inputs& inputs, const json& request) const {
  Sha256 digest = inputs.prefix;
  add_field(digest, "request", request.dump());
  return digest.finish();
}

std::string ReferenceCache::key(const json& request) const {
  return key_of(read_inputs(), request);
}

std::string ReferenceCache::entry_path(const std::string& key) const {
  return folder_ + "/" + key + ".json";
}

// ---------------------------------------------------------------------------
// entries
// ---------------------------------------------------------------------------

std::optional<json> ReferenceCache::load(const std::string& key, const json& request) const {
  std::string path = entry_path(key);
  if (!std::filesystem::exists(path)) return std::nullopt;

  json entry;
  try {
    entry = json::parse(characterise::read_text(path));
  } catch (const json::exception& error) {
    throw std::runtime_error(path + ": garbled reference cache entry: " + error.what());
  }
  if (!entry.is_object() || !entry.contains("reply"))
    throw std::runtime_error(path + ": reference cache entry has no reply");
  json inputs = entry.value("inputs", json());
  if (!inputs.is_object() || !inputs.contains("request") ||
      inputs["request"].dump() != request.dump())
    throw std::runtime_error(path + ": reference cache entry holds another request");
  return entry["reply"];
}

void ReferenceCache::store(const Inputs& inputs, const std::string& key, const json& request,
                           const json& reply) const {
  json entry = {{"inputs", {{"request", request},
                            {"ngspice_version", version_},
                            {"header_sha256", inputs.header_sha256},
                            {"netlist_sha256", inputs.netlist_sha256},
                            {"deck_sha256", inputs.deck_sha256}}},
                {"reply", reply}};
  characterise::write_text(entry_path(key), entry.dump(1) + "\n");
}

std::optional<json> ReferenceCache::find(const json& request) const {
  return load(key(request), request);
}

// ---------------------------------------------------------------------------
// batches
// ---------------------------------------------------------------------------

std::vector<json> ReferenceCache::run(const characterise::Runner& run,
                                      const std::vector<std::pair<size_t, json>>& requests) {
  std::vector<json>                    replies(requests.size());
  std::vector<std::string>             keys(requests.size());
  std::vector<std::pair<size_t, json>> batch;
  std::vector<size_t>                  sent;
  std::optional<Inputs>                inputs;

  // hits from the store
  for (size_t k = 0; k < requests.size(); ++k) {
    const auto& [group, request] = requests[k];
    if (group == group_) {
      if (!inputs) inputs = read_inputs();
      keys[k] = key_of(*inputs, request);
      if (auto reply = load(keys[k], request)) {
        replies[k] = std::move(*reply);
        ++hits_;
        continue;
      }
      ++misses_;
    }
    batch.push_back(requests[k]);
    sent.push_back(k);
  }
  if (batch.empty()) return replies;

  // misses and other groups in one batch
  std::vector<json> answers = run(batch);
  if (answers.size() != batch.size())
    throw std::runtime_error("reference cache: " + std::to_string(answers.size()) +
                             " replies to " + std::to_string(batch.size()) + " requests");
  for (size_t j = 0; j < batch.size(); ++j) {
    size_t k = sent[j];
    if (requests[k].first == group_ && !is_error(answers[j]))
      store(*inputs, keys[k], requests[k].second, answers[j]);
    replies[k] = std::move(answers[j]);
  }
  return replies;
}

std::string ReferenceCache::summary() const {
  return std::to_string(hits_) + (hits_ == 1 ? " hit, " : " hits, ") + std::to_string(misses_) +
         (misses_ == 1 ? " miss" : " misses") + " (" + folder_ + ")";
}

}  // namespace gadrive::spice
